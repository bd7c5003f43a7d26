gaincal-pipeline datasheet
==========================

gaincal-pipeline is an 8-bit, 7 MS/s pipelined ADC for the baseband of a DECT
receiver, on SKY130 at 1.8 V. Its six identical 1.5-bit stages are
flip-around MDACs with bottom-plate sampling on cap_mim_m3_1, each around one
fully differential telescopic cascode OTA. A 2-bit flash resolves the last
residue. A foreground calibration engine in SystemVerilog corrects each
stage's interstage gain and DAC step, which fall short of their design values
because the OTA has a single gain stage.

Every figure in this sheet comes from ngspice with mdac_core (the OTA,
capacitors and switches of each stage) extracted from its drawn layout, and
the other leaf cells from their xschem schematics with junction areas and
the estimated wire between stages, unless it says otherwise. The model-based
figures of the specification are not available yet, because the real-number
model is not built.

Operation
---------

The converter samples its input directly in stage 1, without a separate
sample-and-hold. Odd stages and the flash sample on ph1 and amplify or latch
on ph2, and even stages do the opposite. The top plates of Cs and Cf are held
at vcmi during sampling and released on the falling early phase, which sets
the sampling instant, and the stage's comparators latch at the same edge.
During amplification Cf is flipped to the output and Cs is switched to VREFP,
VCM or VREFN by the decision d, which gives

   Vres = 2.4 Vin - 1.4 d Vref

with Vref = 0.5 V differential. The comparator thresholds sit at
plus and minus 0.30 Vref (150 mV differential) and the flash thresholds at
plus and minus Vref/2 and zero.

The engine captures each stage's two comparator bits and the flash's three
thermometer bits, aligns them to their sample, and forms

   X = F + 0.5 + sum of c_k,   code = floor(128 + 64 X / (G1 ... G6))

clipped to 0 to 255, where F is the flash count minus 2 and c_k is Dp_k, 0 or
-Dm_k for d_k = +1, 0 or -1. The coefficients are in flash steps. Sample n's
code appears after clk edge n+5.

In calibration mode a stage's Cs samples the ladder taps at VCM + 125 mV and
VCM - 125 mV (swapped by cal_sign) while Cf samples the stage input. The
calibration input therefore keeps the common mode at VCM. Because the stage
in front then sees only Cf, each core switches a load of four capacitor
units a side onto its input while Cs samples the taps, which keeps the
phase margin of the stage in front above 60 degrees.

A stage can also be set to pass. Cs then samples VCM and the stage forces
d = 0, so it passes its input with a gain of 1 and adds only its offset.
Calibration puts the stages in front of the one being measured in pass, so
that their offsets are not amplified into its range.

.. list-table:: Stage force codes (latched while the stage samples)
   :header-rows: 1

   * - force_en
     - force_dh
     - force_dl
     - Stage
   * - 0
     - x
     - x
     - converts, d from its comparators
   * - 1
     - 0
     - 0
     - d = -1
   * - 1
     - 0
     - 1
     - d = 0
   * - 1
     - 1
     - 1
     - d = +1
   * - 1
     - 1
     - 0
     - pass, overrides cal_en

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vinp, vinn
     - in
     - analog input, common mode 0.85 V, 1 V peak-to-peak differential full scale
   * - vrefp, vrefn, vcm
     - in
     - references at 1.10, 0.60 and 0.85 V, fed through 50 ohm, 100 pF on chip each
   * - iref
     - in
     - 10 uA reference current into the bias generator
   * - ph1, ph1e, ph2, ph2e
     - in
     - non-overlapping phases of 142.86 ns with 2 ns gaps; the early phases fall 1 ns ahead
   * - clk
     - in
     - engine clock, 7 MHz, rising in the middle of ph1
   * - rst_n
     - in
     - engine reset, active low, restores the design coefficients
   * - coef_load, coef_data
     - in
     - serial coefficient load, one bit a rising edge of coef_load, MSB first
   * - cal_start
     - in
     - starts a foreground calibration (sequencer not built yet)
   * - code[7:0], valid
     - out
     - corrected output code
   * - cal_busy, cal_done
     - out
     - calibration status, held low while the sequencer is absent
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

Coefficient registers
---------------------

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Format
     - Design value
   * - Dp_k, Dm_k (k = 1 to 6)
     - 20
     - unsigned, 10 fractional bits, flash steps
     - 2.8 x 2.4^(6-k)
   * - G_k
     - 18
     - unsigned, 16 fractional bits
     - 2.4
   * - S
     - 24
     - unsigned, 24 fractional bits
     - 64 / (G1 ... G6)

The load order is Dp1, Dm1, ... Dp6, Dm6, G1 ... G6, S, 372 bits in all. The
registers are not valid during a load.

Performance
-----------

Figures printed by the whole ``signoff run`` inside ``make check`` (.ci/run
on a clean clone, 2026-12-25), mdac_core extracted. Corners: tt at 1.8 V and
27 C; ss at 1.62 V and -20 C (ss_cold) and 85 C (ss_hot), with high
resistors and capacitors; ff at 1.98 V and 85 C (ff_hot), with low resistors
and capacitors.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Typical (tt)
     - Worst corner
     - Limit
   * - Sine-fit rms error
     - 32 calibrated conversions, -1 dBFS, 656.25 kHz, 7 MS/s
     - 0.298 LSB
     - 0.305 LSB (ss_cold)
     - at most 0.5 LSB
   * - Supply power
     - converting; the vdd supply of the stages, flash, bias and clock drivers
     - 2.08 mW
     - 2.43 mW (ff_hot)
     - at most 14 mW at tt
   * - Stage 1 settling to 0.1%
     - full-scale residue step, loaded by stage 2
     - 15.6 ns
     - 25.6 ns (ss_hot)
     - at most 55 ns
   * - OTA DC gain
     - amplify phase, loaded by the next stage
     - 57.4 dB
     - 54.5 dB (ss_hot)
     - at least 50 dB
   * - Differential loop phase margin
     - amplify phase
     - 73.4 deg
     - 72.5 to 74.0 deg
     - 60 to 75 deg
   * - Differential loop phase margin
     - next stage in calibration sampling
     - 70.6 deg
     - 67.2 deg (ss_cold)
     - at least 60 deg (project row)
   * - Common-mode loop phase margin
     - amplify phase
     - 80.0 deg
     - 80.0 deg (tt)
     - at least 45 deg
   * - Common-mode loop phase margin
     - sampling phase, outputs shorted
     - 58.6 deg
     - 53.6 deg (ss_cold)
     - at least 45 deg (project row)
   * - Start-up
     - bias and OTA common mode settled after the supply ramp
     - 0.16 us
     - 0.20 us (ss_cold)
     - at most 10 us
   * - Comparator offset, sigma
     - 30 fixed-seed mismatch samples, untrimmed, schematic
     - 8.05 mV
     - 8.63 mV (ss_hot, ``make comp-corners``)
     - at most 15 mV
   * - OTA input offset, sigma
     - one stage, 30 fixed-seed mismatch samples
     - 2.01 mV
     - judged at tt
     - at most 3.19 mV (project row)
   * - Stage in pass, residue less input and offset
     - every stage, stage bench
     - 0.62 mV
     - 2.06 mV (ss_hot)
     - at most 5 mV (project row)
   * - Output common-mode error
     - three chained stages, input common mode 0.80 to 0.92 V
     - 10.0 mV
     - 17.3 mV (ss_cold)
     - at most 20 mV (project row)
   * - Summing-node common mode, calibration against normal sampling
     - stages 1 to 6, either cal_sign
     - 3.1 mV
     - 4.8 mV (ff_hot)
     - at most 10 mV (project row)

The power figure is the average current of the vdd supply times its voltage
over the 32 conversions. The reference ladder is fed from the external
VREFP and VREFN and is not counted in it, and the engine is simulated as
logic in Icarus and draws nothing. The
specification's SNDR and DNL rows are judged on the real-number model, which
is not built yet, so this sheet gives no SNDR, DNL or ENOB.

.. figure:: img/codes_tt.png

   32 conversions at tt with the three-parameter sine fit, and the error of
   each code against the fit (adc bench, mdac_core extracted).

.. figure:: img/loop_gain.png

   Differential loop gain of stage 1 in the amplify phase at the four corners
   (ota bench, mdac_core extracted).

.. figure:: img/settle.png

   Stage 1 residue step, loaded by stage 2, at the four corners (settle
   bench, mdac_core extracted).

The plots are written by doc/plots.py from the run folders of that run.

Layout of mdac_core
-------------------

mdac_core is drawn by layout/mdac_core.tcl, one Magic script that places the
kit's device generators and wires them on straight tracks. The switch rows
sit at the bottom, the capacitor array in the middle and the OTA at the top,
with the top-plate switches at the ends of the input pair's row. The 24
capacitor units form a common-centroid array of 7 by 7 units in which every
group's centroid falls on the middle unit. The ring around them holds the
eight units of the calibration load and the dummies. The input pair is one
interdigitated device of 34 fingers with a dummy finger at each end. The
core measures 13,988 um2, passes DRC in the kit's KLayout deck and in Magic's
full rules, and matches its schematic in LVS.

.. figure:: img/mdac_core_layout.png

   mdac_core as drawn (doc/layout_plot.py).

The table compares the schematic (``signoff sim ... --schematic`` of the ota
and settle benches, which holds no wire inside the core) with the extracted
core (the CI run above).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - OTA DC gain, dB (schematic / extracted)
     - 57.6 / 57.4
     - 56.4 / 56.5
     - 54.3 / 54.5
     - 57.9 / 57.6
   * - Loop crossover, MHz
     - 83.5 / 53.7
     - 92.4 / 60.4
     - 69.7 / 46.9
     - 78.0 / 48.5
   * - Phase margin, deg
     - 65.9 / 73.4
     - 68.1 / 72.5
     - 68.8 / 74.0
     - 65.7 / 73.9
   * - Feedback factor
     - 0.282 / 0.244
     - 0.296 / 0.260
     - 0.297 / 0.261
     - 0.266 / 0.227
   * - Summing-node parasitic capacitance (less Cs and Cf), fF
     - 114 / 178
     - 115 / 178
     - 114 / 176
     - 113 / 177
   * - Settling to 0.1%, ns
     - 10.1 / 15.6
     - 10.5 / 17.2
     - 17.4 / 25.6
     - 11.0 / 18.4

The nfet cascode was lengthened to centre the phase margin on the extracted
load, so the schematic now sits lower in the window. The crossover of the
extracted core lies below the 80 MHz that the plan budgets, which costs
settling time but leaves more than half of the 55 ns.

Wiring capacitance of the extracted core, per net (total, and the part to
vss), in fF:

.. list-table::
   :header-rows: 1

   * - Net
     - Total
     - To vss
   * - sump, sumn (summing nodes)
     - 67.4, 65.4
     - 21.0, 20.2
   * - outp, outn
     - 36.2, 36.3
     - 9.2, 9.3
   * - csbp, csbn (Cs bottom plates)
     - 71.7, 71.8
     - 15.5, 15.6
   * - cfbp, cfbn (Cf bottom plates)
     - 52.2, 48.2
     - 10.8, 15.3
   * - inp, inn
     - 35.7, 37.2
     - 3.9, 4.8
   * - vcmi
     - 57.0
     - 4.8
   * - yp, yn (input pair drains)
     - 43.1, 43.4
     - 7.7, 12.9
   * - tail, cmfb
     - 60.4, 57.9
     - 4.6, 10.9

The figures include the extraction of each capacitor unit's own fringe
(about 1 fF between its plates and 1 fF from the bottom plate to the
substrate). The whole core carries 1,178 fF of wiring.

Changes from the reference design
---------------------------------

The OTA is carried over from the op-amp of the design report "High
gain-bandwidth op-amp for a DECT switched-capacitor filter" (section 1,
Design), a fully differential telescopic cascode with a low-voltage cascode
bias and triode-transistor common-mode feedback at 3.3 V.

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
   * - Supply from 3.3 V to 1.8 V, full scale 1 V peak-to-peak differential
     - The five-device stack of the telescopic cascode leaves about 0.5 V of
       swing a side at 1.62 V.
   * - Input pair on nfet_01v8_lvt, pfet loads and cascodes on pfet_01v8_lvt
     - The standard-threshold devices leave no headroom at 1.62 V.
   * - Lengths above minimum (input 0.4 um, nfet cascode 2.6 um, pfet load 1 um)
     - A single stage must reach about 55 dB; the report's minimum lengths gave
       about 43 dB.
   * - Phase margin 60 to 75 degrees, set by the nfet cascode's size against the
       next stage's load
     - The report's 93 degrees settled in 187 ns; a pipeline stage must settle
       to 0.1% in 55 ns.
   * - A tail cascode on its own bias line over the triode CMFB devices
     - In a pipeline, a stage's input common mode moves the summing nodes. With
       the triode devices' Vds at the tail node, the output common mode
       followed with a gain of about 4, and the error grew from stage to stage.
   * - Every OTA device drawn as identical units, every bias replica one unit
     - The models bin on total width, so scaled replicas missed by 20%.
   * - Load of about 360 fF a side instead of 1 to 5 pF
     - The load is the next stage's capacitors and comparators.
   * - A switched load of four capacitor units a side on each stage's input
     - While a stage calibrates, its Cs samples the ladder taps and the stage
       in front sees Cf alone. The load holds that stage's phase margin
       above 60 degrees.
   * - Remaining gain error corrected by the calibration engine
     - A second gain stage would cost headroom, power and stability margin.
