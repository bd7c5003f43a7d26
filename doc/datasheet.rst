gaincal-pipeline datasheet
==========================

gaincal-pipeline is an 8-bit, 7 MS/s pipelined ADC for the baseband of a DECT
receiver, on SKY130 at 1.8 V. Its six identical 1.5-bit stages are
flip-around MDACs with bottom-plate sampling on cap_mim_m3_1, each around one
fully differential telescopic cascode OTA. A 2-bit flash resolves the last
residue. The OTA has a single gain stage, so each stage's interstage gain and
DAC step fall short of their design values. A foreground calibration engine
in SystemVerilog measures them from forced-code conversions and corrects the
output code.

The figures in this sheet come from four kinds of run, and each table says
which. Transistor figures come from ngspice with mdac_core (the OTA,
capacitors and switches of each stage) extracted from its drawn layout, and
the other leaf cells from their xschem schematics with junction areas and
the estimated wire between stages. Model figures come from the real-number
SystemVerilog model, whose parameters are measured at the same corner on a
one-stage transistor bench with mdac_core extracted. Logic figures come from
the engine's RTL in Icarus, and the engine's layout figures from the kit's
OpenROAD flow on sky130hd.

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
-Dm_k for d_k = +1, 0 or -1. The coefficients are in flash steps. The
product with the scale register uses X to 4 fractional bits and the top 14
bits of the scale, which adds less than 0.05 LSB of truncation to the code and
halves the multiplier. Sample n's code appears after clk edge n+5.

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

Calibration
-----------

A calibration is started by a rising edge of cal_start and takes 2,646
conversions (378 us at 7 MS/s). The engine calibrates the stages from 6 back
to 1. While stage k is measured, stages 1 to k-1 are in pass, stage k is in
calibration mode and stages k+1 to 6 convert freely. Stage k converts 128
times with cal_sign = 0, alternating d = 0 and a forced d = +1 in ABBA
order, and 128 times with cal_sign = 1, alternating d = -1 and d = 0. The
back-end value B of each conversion, rebuilt with the coefficients already
found for stages k+1 to 6, is added to one of four sums, and

   Dp_k = B(cal_sign 0, d 0) - B(d +1),   Dm_k = B(d -1) - B(cal_sign 1, d 0)

   G_k = (6/7) (Dp_k + Dm_k) / 2 / (G_k+1 ... G_6)

are written into the coefficient registers, S with stage 1. The engine
books each reading under the setting that its sample really had, and drops
the first four conversions after each change of stage while the pipeline
fills.

One conversion resolves B only to one flash step, so the converter input
must carry a triangle about VCM while the engine calibrates, with a period of
64 conversions and one flash step peak-to-peak at the flash. With the stages
in front in pass, the input reaches the flash with a gain of 2.4^(6-k), so
the triangle must follow cal_stage:

.. list-table:: Calibration input (differential, peak-to-peak, about VCM)
   :header-rows: 1

   * - cal_stage
     - 6
     - 5
     - 4
     - 3
     - 2
     - 1
   * - Triangle
     - 250 mV
     - 104 mV
     - 43.4 mV
     - 18.1 mV
     - 7.5 mV
     - 3.1 mV

The triangle is centred on zero differential input. The averaging is exact
while stage 6's four readings stay within 0.5 to 1.5 flash steps of zero.
They lie at 1.4 steps, so the sum of the output offsets of the stages in
front of stage 6 must stay under about 25 mV (0.1 step), which OTA offsets
of 3 sigma of one sign in all six stages exceed. Beyond that one of stage
6's settings reads wholly in an outer flash bin, and its sum lands exactly
on that bin's centre. The estimator then keeps the design step (2.8 steps)
for that pair of stage 6 instead of a step that would read short.

cal_busy is high from the edge that accepts cal_start to the edge that writes
stage 1, and cal_done rises with its fall. valid is low throughout, and the
first valid code comes on the fifth clk edge after cal_done. A cal_start that
arrives while coef_load is high or during a calibration is ignored, and
holding it high starts one calibration only. A calibration can be
interrupted only by rst_n, which restores the design coefficients.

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
   * - cal_start
     - in
     - a rising edge starts a foreground calibration
   * - coef_load, coef_data
     - in
     - serial coefficient load, one bit a rising clk edge while coef_load is high, MSB first
   * - code[7:0], valid
     - out
     - corrected output code; sample n's code appears after clk edge n+5
   * - cal_busy, cal_done
     - out
     - calibration running, and calibration finished since the last start or load
   * - cal_stage[2:0]
     - out
     - stage under calibration (6 down to 1), 0 when idle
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

The load order is Dp1, Dm1, ... Dp6, Dm6, G1 ... G6, S, 372 bits in all. A
load edge clears valid and cal_done, and valid returns on the fifth clk edge
after the last bit. coef_load is ignored during a calibration, and a
coef_load still high when a calibration ends stays ignored until it has been
low.

Results
-------

Every row of the specification and of the project is given below at every
corner, as printed by the whole ``signoff run`` inside ``make check`` (.ci/run
on a clean clone of commit 26c1223; the commits after it change only
documents, their generators and the pending list). The corners are tt at
1.8 V and 27 C, ss at 1.62 V and -20 C (ss_cold) and 85 C (ss_hot) with high
resistors and capacitors, and ff at 1.98 V and 85 C (ff_hot) with low
resistors and capacitors. The source column names the run: transistors with
mdac_core extracted and the other leaf cells schematic, the comparator's
schematic alone, the model with parameters from the block bench (mdac_core
extracted), the RTL and model in Icarus, the engine's routed layout, or
mdac_core's extracted layout alone.
Rows judged on mismatch samples are judged at tt alone, and stretch rows
gate nothing.

.. include:: results.rst

The power figure is the average current of the vdd supply times its voltage
over the 32 conversions. The reference ladder is fed from the external
VREFP and VREFN and is not counted in it, and the engine is simulated as
logic in Icarus and draws nothing. The same run gave 2.08, 1.81, 1.84 and
2.43 mW at tt, ss_cold, ss_hot and ff_hot; the specification judges power at
tt. The comparator's offset at the other corners is on the page Comparator
offset at the corners, which ``make comp-corners`` wrote on the schematic
before the comp bench started its latches in the state of their first
decision; it has not been rerun since.

Converter on the model
~~~~~~~~~~~~~~~~~~~~~~

The model bench first measures stage 1 on transistors at the corner, loaded
by stage 2 (31 conversions). Forced conversions at DC inputs give the stage
gain, both DAC steps and the offset, two calibration conversions give the
ladder tap, and an unforced ramp through spice/stage.sp gives both
comparator thresholds to within 10 mV (the ramp steps by 20 mV across the
window). A .noise deck in the amplify phase gives the OTA's DC gain, the
summing node's parasitic capacitance and the output noise. The model's six
stages are drawn about that stage with a fixed seed: every capacitor unit
with the kit's MIM matching (0.47% um over a 3 um unit), an OTA offset of
3.19 mV sigma (the bound of the ota_offset row), and for stages 2 to 6 a
comparator offset of 15 mV sigma. A corner run draws with seed 0. In a
mismatch sample, stage 1 keeps its measured figures, which carry the
sample's transistor mismatch, and the others draw about zero offset. The
model then calibrates itself through the engine's RTL with the triangle of
the calibration section, and converts a 4096-point coherent sine (383
cycles, -1 dBFS) and a 16,384-point ramp that overdrives both ends by 10%.

.. list-table:: Block-bench figures at each corner (model bench, CI run of 26c1223)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Stage gain
     - 2.3876
     - 2.3873
     - 2.3802
     - 2.3830
   * - OTA DC gain, dB
     - 56.31
     - 55.29
     - 54.12
     - 56.38
   * - Summing-node parasitic, fF
     - 167.5
     - 167.1
     - 165.2
     - 168.2
   * - Stage output offset, mV
     - 0.81
     - 0.56
     - 0.72
     - 1.15
   * - Amplify-phase output noise, uV rms
     - 373
     - 428
     - 439
     - 421
   * - Input-referred noise a stage sample, uV rms (estimate)
     - 288
     - 286
     - 322
     - 318
   * - SNDR before calibration, dB
     - 47.63
     - 47.72
     - 47.00
     - 47.17
   * - SNDR after calibration, dB
     - 47.90
     - 47.98
     - 47.79
     - 47.87

The SNDR after calibration is 47.79 dB at the worst corner (ss_hot), an
ENOB of 7.65 bits. The stage gain of 2.380 to 2.388 lies within 0.9% of the
design value of 2.4, so the design coefficients already give 47.0 to
47.7 dB. The largest absolute DNL after calibration is 0.41 LSB at tt and
0.31 to 0.47 LSB over the 20 mismatch samples. The stretch row of 48 dB
after calibration is missed at every corner, by 0.02 to 0.21 dB.

The model agrees with the transistors. With the stage bench's fitted stages,
the same registers and the same 32 conversions, and no noise, the two
sine-fit rms errors differ by 0.009 to 0.032 LSB over the corners, and 1 to
3 of the 32 codes differ, each by one LSB.

Noise
~~~~~

ngspice has no periodic noise analysis, so the noise of the converter is an
estimate. Each stage sample carries the charge noise that its top plates
freeze on Cs, Cf and the summing node's parasitic Cp together, referred to
the input as 2kT(Cs+Cf+Cp)/(Cs+Cf)^2 (242 uV rms differential at tt with
the measured Cp), and the OTA's noise during amplification, which the
.noise deck integrates at the output from 1 kHz to 10 GHz and which is
referred to the input through the stage gain. The sum is 286 to 322 uV rms
a stage sample over the corners, and the model adds it as seeded Gaussian
noise at every stage. Referred to the converter's input it is about 0.08 to
0.09 LSB rms, against 0.29 LSB rms of quantisation noise.

Calibration engine
~~~~~~~~~~~~~~~~~~

The logic bench runs the engine's RTL around the model in Icarus. It checks
the codes at mid-scale and at both ends with the design coefficients, codes
after a serial load against the numpy twin of the engine, calibration on
four parameter sets (every register within 6% of its exact value), the
booking of every calibration reading against the setting that its stage
latched, the pass and free pattern of the stages, and the handshakes of
cal_start, coef_load, cal_busy, cal_done and valid. It reported no failure
in 147,566 checks. The reset test holds rst_n low with every other input
unknown and finds no unknown output.

Engine layout
~~~~~~~~~~~~~

flow/flow.py takes the engine through the kit's stock OpenROAD flow on
sky130hd (the flow bench). The engine synthesises to 8,933 standard cells
besides fill and tap cells, placed at 30% utilisation on a die of 517 um by
517 um with every cell padded by a site or two. It routes with no
violation, and its antennas are repaired with diodes. The routed design is
timed with the flow's own OpenRCX parasitics and a 5% derate on cells and
nets, with the slow library (ss, 1.60 V, 100 C) and then the fast library
(ff, 1.95 V, -40 C) alone. The worst slack is +0.650 ns at slow and
+0.197 ns at fast, both hold on flop-to-flop paths, and the worst setup
slack is about 29.5 ns. The flow took 29.0 CPU minutes and 17.3 minutes of
wall time on two threads in that run.

.. figure:: img/spectrum_tt.png

   Spectrum of 4096 calibrated conversions at tt (model bench).

.. figure:: img/dnl_tt.png

   DNL after calibration at tt, from a ramp histogram (model bench).

.. figure:: img/codes_tt.png

   32 conversions at tt with the three-parameter sine fit, and the error of
   each code against the fit (adc bench, transistors, mdac_core extracted).

.. figure:: img/loop_gain.png

   Differential loop gain of stage 1 in the amplify phase at the four corners
   (ota bench, mdac_core extracted).

.. figure:: img/settle.png

   Stage 1 residue step, loaded by stage 2, at the four corners (settle
   bench, mdac_core extracted).

The plots are written by doc/plots.py from the run folders of that run.

Schematics of the core
----------------------

The OTA and mdac_core are drawn by hand in xschem. Each symbol of the OTA
stands for the four units of one device, which the layout interdigitates, and
the two halves are mirrored about the sheet's axis. In mdac_core the p half
sits above the OTA and the n half below it, with the inputs on the left, the
switches and capacitors in the middle and the outputs on the right. The
pictures are written from the schematics by ``make sheets``.

.. figure:: img/sheet_ota.png

   The OTA (xschem/ota.sch).

.. figure:: img/sheet_mdac_core.png

   mdac_core (xschem/mdac_core.sch).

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
core measures 14,354 um2, passes DRC in the kit's KLayout deck and in Magic's
full rules, and matches its schematic in LVS.

.. figure:: img/mdac_core_layout.png

   mdac_core as drawn (doc/layout_plot.py).

The ota and settle benches of the CI run above give, with the core
extracted:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - OTA DC gain, dB
     - 56.19
     - 55.02
     - 53.90
     - 56.59
   * - Loop crossover, MHz
     - 54.0
     - 60.5
     - 47.1
     - 48.7
   * - Phase margin, deg
     - 73.61
     - 72.68
     - 74.11
     - 74.07
   * - Feedback factor
     - 0.250
     - 0.265
     - 0.266
     - 0.233
   * - Summing-node parasitic capacitance (less Cs and Cf), fF
     - 167.9
     - 168.4
     - 166.1
     - 167.7
   * - Settling to 0.1%, ns (slowest of d = 0, +1 and -1)
     - 17.2
     - 17.1
     - 25.3
     - 21.6

The nfet cascode's length centres the phase margin on the extracted load.
The crossover lies below the 80 MHz that the plan budgets, which costs
settling time but leaves more than half of the 55 ns. The same figures of
the schematic, which holds no wire inside the core, were not rerun on this
design and are not given.

Wiring capacitance of the extracted core of the CI run above, per net
(total, and the part to vss), in fF:

.. list-table::
   :header-rows: 1

   * - Net
     - Total
     - To vss
   * - sump, sumn (summing nodes)
     - 64.4, 62.4
     - 20.1, 19.8
   * - outp, outn
     - 36.4, 36.3
     - 9.5, 9.3
   * - csbp, csbn (Cs bottom plates)
     - 71.5, 71.8
     - 15.5, 15.6
   * - cfbp, cfbn (Cf bottom plates)
     - 52.2, 48.2
     - 10.8, 15.3
   * - inp, inn
     - 35.9, 37.2
     - 4.0, 4.8
   * - vcmi
     - 56.3
     - 5.2
   * - yp, yn (input pair drains)
     - 43.7, 43.8
     - 7.8, 13.3
   * - tail, cmfb
     - 60.4, 58.0
     - 4.7, 11.0

The figures include the extraction of each capacitor unit's own fringe
(about 1 fF between its plates and 1 fF from the bottom plate to the
substrate). The whole core carries 1,255 fF of wiring.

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
   * - Supply from 3.3 V to 1.8 V
     - The converter sits on SKY130's 1.8 V devices beside the DECT
       baseband logic.
   * - Full scale 1 V peak-to-peak differential
     - The five-device stack of the telescopic cascode leaves about 0.5 V of
       swing a side at 1.62 V.
   * - Input pair on nfet_01v8_lvt, pfet loads and cascodes on pfet_01v8_lvt
     - The standard-threshold devices leave no headroom at 1.62 V.
   * - Wide pfet load and cascode (W 30 and 20 um a unit) and a tail cascode
       held about 0.09 V above its Vdsat at ss_hot
     - At 1.62 V and a swing of 0.25 V a side both cascodes sit near triode.
       The lower Vdsat of the pfets and the headroom taken from the tail
       raise the OTA's gain there at ss_hot from 40.3 to 45.1 dB with the
       summing nodes at vcmi (``make ota-swing``, schematic), still short of
       the 46 dB that the plan budgets.
   * - Lengths above minimum (input 0.4 um, nfet cascode 2.6 um, pfet load 1 um)
     - A single stage must reach about 55 dB; the report's minimum lengths gave
       about 43 dB.
   * - Interstage gain 2.4 (Cs and Cf of 7 and 5 units) instead of 2
     - With a 50 dB OTA a gain of 2 leaves the raw step coarser than one output
       LSB, and the calibrated code would have missing codes. At 2.4 the raw
       step is about 0.35 LSB.
   * - Phase margin 60 to 75 degrees, set by the nfet cascode's size against the
       next stage's load
     - The report's 93 degrees settled in 187 ns; a pipeline stage must settle
       to 0.1% in 55 ns.
   * - Remaining gain error corrected by the calibration engine, in place of a
       second gain stage
     - A second stage would cost headroom, power and stability margin. The
       engine measures each stage's gain and DAC steps and corrects the code.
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
