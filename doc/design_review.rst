Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand
calculation with small numpy models of the stage equations. No transistor
simulation was part of the review. Each finding below was fixed in the plan;
the last column names what in this project now exercises the fix, or says that
it is still open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The flash latched with the even stages, while stage 6's outputs were
       shorted in reset, so the flash code was constant and stage 6 calibrated
       to a zero DAC step.
     - serious
     - The flash latches on the falling ph1e with the odd stages. The engine
       captures sample n at clk edges n+1 (stages 1, 2), n+2 (3, 4), n+3 (5, 6)
       and n+4 (flash).
     - review_flash bench (``make review-flash``): stage 6 and the flash, the
       flash code must step through 0 to 3 (rows review_flash_codes,
       review_flash_monotonic, review_flash_errors); rows convert_tt and
       convert.
   * - 2
     - Force lines changed in the middle of stage 2's amplify phase, leaving
       too little time to settle a DAC step and booking settings to the wrong
       conversion.
     - serious
     - Force and calibration settings are held in latches that are
       transparent only in the stage's own sampling phase.
     - review_force bench (``make review-force``): stage 2 loaded by stage 3
       with force_d toggled 35 ns into ph1, residue equal to the static case
       within 0.1% at every corner (row review_force_error).
   * - 3
     - Calibration readings at plus and minus Vref/2 sat exactly on back-end
       thresholds, so every DAC step came out as one flash step.
     - serious
     - Interstage gain 2.4, ABBA pairs, 64 averaged pairs with fractional
       bits and a triangle on the input, first of 0.5 LSB and now of one
       flash step at the flash. The transistor run takes its coefficients
       from the stage bench through the engine's estimator.
     - tests/test_pipeline.py (estimator on readings 1.25 mV inside a flash
       threshold, which still misses its 0.05 step bound and is kept as an
       expected failure); the adc bench's stage bench and the engine's
       estimator in Icarus.
   * - 4
     - With an interstage gain of 2 and a 50 dB OTA, one raw step was wider
       than an output LSB, which gave missing codes.
     - serious
     - Cs:Cf = 7:5, gain 2.4, thresholds at plus and minus 0.30 Vref.
     - tests/test_pipeline.py and tests/test_rtl.py (dense ramp at a 50 dB
       OTA, no missing code, DNL within 0.5 LSB, and the RTL against its
       Python twin).
   * - 5
     - The flash count used as F gave 2 LSB of offset and lost codes 0 and 1.
     - minor
     - F is the count minus 2 and X = F + 0.5 + the sum of the stage terms.
     - tests/test_pipeline.py and tests/test_rtl.py (code mapping at
       mid-scale and both ends). The code is truncated, not rounded, which is
       what that mapping requires.
   * - 6
     - In the amplify phase the summing nodes are isolated, so the operating
       point put them far from VCMI and the AC analysis linearised a dead OTA.
     - serious
     - The ota bench alone ties each summing node to VCMI through 1 GOhm, and
       prints the summing-node voltage beside VCMI.
     - ota bench (vsum_v and vcmi_v at every corner).
   * - 7
     - A telescopic cascode sized for gain alone had 80 to 84 degrees of
       phase margin, above the 75 degree limit.
     - serious
     - The non-dominant pole is placed at 2.2 to 3.2 times the crossover
       through the nfet cascode's size.
     - ota bench pm_deg at every corner.
   * - 8
     - A wide lvt pair made the summing-node capacitance and the feedback
       factor worse than budgeted.
     - minor
     - Budget gm/Id near 12 at L near 0.4 um, Cp about 60 fF, beta about 0.33.
     - ota bench prints csum_ff.
   * - 9
     - The adc bench was estimated at 21 CPU minutes a corner.
     - serious
     - The in-run calibration conversions are dropped, the adc bench was first
       timed on a short run, and a maximum time step is set.
     - The README records the measured CPU time of the adc bench.
   * - 10
     - Calibration sampling shifts the OTA's input common mode, so the gain is
       measured at another operating point.
     - minor
     - No change to the circuit at the time; the transistor coefficients come
       from normal sampling with forced decisions. Case S2 later changed
       calibration sampling.
     - The stage bench prints the summing-node common mode in both modes.

Second reading of the plan
--------------------------

A second reading of the plan, again without simulation, gave two more cases.
They are numbered apart from the other findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - While stage 6 is calibrated with the input at zero, a 2 mV OTA offset in
       stage 1 grows by 2.4^4 through stages 2 to 5, so stage 6 samples about
       0.4 Vref. Its d = 0 residue clips the flash and its DAC step reads about
       2.0 steps instead of 2.8. The model rows vary only capacitor mismatch.
     - serious
     - The pass state of finding 11 below. The sequencer and the model's
       seeded OTA offsets are not built yet.
     - Finding 11.
   * - S2
     - With Cs sampling VCM on one side and a reference on the other, the
       calibration input carries 125 mV of common mode, which moves the
       outputs above their headroom at ss_cold.
     - serious
     - Fixed in the circuit. In calibration mode Cs samples the ladder taps at
       VCM + 125 mV and VCM - 125 mV, swapped by cal_sign, so the common mode
       stays at VCM. The first whole-converter run showed that the same
       mechanism broke normal operation too (the output common mode grew from
       stage to stage), and the OTA's CMFB was changed so that the output
       common mode no longer follows the summing nodes.
     - The adc bench's stage bench runs both calibration signs on every stage
       at every corner, and row cal_cm_shift holds each stage's summing-node
       common mode in calibration within 10 mV of normal sampling. The chain
       bench (row cm_error) holds the output common mode of three stages
       within 20 mV for input common modes of 0.80 to 0.92 V.

Review of the first whole converter
-----------------------------------

The converter as it first landed (every transistor row met on the schematic
at the four corners) was read by one reviewer who had no part in it. The
reviewer read the netlists, benches, scripts and one clean-clone run's
output, and simulated nothing. The numbers follow that review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - No setting made Cs sample VCM, so the stages in front of the one being
       calibrated could not be neutralised, and a 2 mV OTA offset in stage 1
       reached stage 6 as about 0.21 V.
     - serious
     - A pass state in stage_logic on the free force code (force_en = 1,
       force_dh = 1, force_dl = 0). It holds dz closed for the whole
       conversion and blocks dp, dn and smpi, so the stage passes its input
       with a gain of 1 and adds its offset. Pass overrides calibration.
       The sequencer puts stages 1 to k - 1 in pass while stage k
       calibrates, and the input triangle is scaled to one flash step at
       the flash.
     - Row pass_error on the adc bench's stage bench at every corner. The
       numpy twin's calibration with seeded OTA offsets up to 3 sigma
       (tests/test_pipeline.py) keeps every calibration residue within Vref.
       Offsets of 3 sigma of one sign in all six stages take stage 6's
       residue to 0.628 V, which a test records and signoff/pending lists
       (calibration_offset_range, with its attempts in
       doc/calibration_attempts.rst). Rows model_sndr and model_dnl draw
       seeded offsets in every run.
   * - 12
     - The planted fault of the stage thresholds cannot move a model figure,
       because no block bench that feeds the model reads the comparators
       through spice/stage.sp.
     - serious
     - The model bench's block bench measures both thresholds on an
       unforced ramp through spice/stage.sp, and the model uses them.
     - Fault comparator_taps with fails = spec:model_sndr. With the fault
       the thresholds read plus and minus 245 mV and model_sndr falls to
       34.1 dB at tt.
   * - 13
     - A model bench built on the whole-converter stage bench would take CI
       to about 265 CPU minutes.
     - serious
     - The model bench takes its parameters from a one-stage block bench
       (stage 1 loaded by stage 2, 31 conversions) and one .noise deck,
       about 65 CPU seconds a run, of which the model takes 2 seconds.
     - The README records each bench's CPU time and the whole CI run's.
   * - 14
     - The ota bench read the OTA current and the summing-node capacitance
       through device names, which fail on a flat extracted netlist, and the
       pfet cascode fault changed only the schematic.
     - serious
     - The OTA current is read through a 0 V source in the core's supply and
       the summing-node capacitance by an AC current injection. The fault
       patch makes the same slip in the layout script.
     - ota bench on the extracted core at every corner; fault
       pfet_cascode_bias (fails ota_gain on the extracted core).
   * - 15
     - mdac_core held ideal wire-load capacitors, which LVS refuses, and
       dropping them would also drop the wire between cores.
     - serious
     - mdac_core holds no ideal element. The 20 fF a side between cores is
       the subcircuit interstage_wire in spice/stage.sp, which the ota and
       settle benches place too.
     - lvs of mdac_core; every row on the extracted core.
   * - 16
     - The adc bench took every leaf cell but mdac_core from the netlist
       build, so a second drawn block would never be simulated extracted in
       the converter.
     - serious
     - The adc bench lists all six leaf cells and takes all of them from the
       netlist that signoff hands it.
     - convert rows; signoff's note names every cell as simulated from its
       netlist or its layout.
   * - 17
     - Stage 6 at ss_hot fitted its residue to 7.6 mV rms, because the stage
       bench planned its forced decisions on ideal residues and asked stage 6
       for residues up to 1.43 Vref.
     - serious
     - Each planned conversion forces two adjacent stages and passes the
       others, the plan keeps every residue within 0.75 Vref for stage gains
       up to 2.5% low and stage offsets of 7.5 mV, and residues beyond
       0.8 Vref are dropped and counted. The OTA's gain at 0.25 V a side,
       which the plan budgets at 46 dB, was 40.3 dB at ss_hot on the
       schematic. With wider pfets it is 47.0 dB with the summing nodes at
       vcmi and 43.5 dB with them 35 mV above it, and it stays open
       (signoff/pending: ota_swing_gain), because residues in conversion
       stay within about 0.2 V a side.
     - Row stage_fit_rms (at most 0.5 mV, worst stage) at every corner.
   * - 18
     - The estimator case that is an expected failure was not printed by CI.
     - minor
     - Listed in signoff/pending as estimator_beside_threshold.
     - CI prints signoff/pending.
   * - 19
     - The common-mode loop was checked only in the amplify phase, and an
       oscillation of that loop while sampling had been met once.
     - minor
     - The ota bench also breaks the common-mode loop in the sampling phase,
       with the outputs shorted by the output-reset switch.
     - Row cmfb_pm_sample (at least 45 degrees) at every corner.
   * - 20
     - While stage k calibrates, stage k - 1 is loaded by the Cf of stage k
       alone, and its phase margin falls.
     - minor
     - On the schematic it was 57.9 to 61.5 degrees over the corners, so it
       became a row. Each core now switches four capacitor units a side onto
       its input while its Cs samples the taps (closed by scp or scn, so no
       port is added). With the extracted core it is 67.2 to 71.6 degrees
       over the corners and 66.9 at the worst crossing.
     - Row ota_pm_cal (at least 60 degrees) at every corner.

Review of the signed-off converter
----------------------------------

The converter as signed off, with mdac_core drawn and extracted and the other
leaf cells on their schematics, was read by one reviewer who had no part in
it. The reviewer ran four short ngspice decks of its own (stage 1 over range,
the flash's real load on stage 6, the ota deck with the next stage in pass),
the short benches at mixed-process crossings of the supply and temperature
ranges, and one clean-clone CI run (29 min 5 s, about 190 CPU minutes).
Findings 21 to 29 follow the plan's numbering. Finding 30 came later, from
rerunning the benches of the shipped design against its documents.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - In pass, the stage logic opens scp and scn, so the calibration load
       is out and the stage in front drives the next stage's Cf alone. The
       reviewer's deck gave 62.2 degrees at ss_cold, against 67.6 in
       calibration sampling and 72.8 in normal sampling, and no row measured
       it.
     - serious
     - The load stays open in pass, and the ota bench measures that case:
       the next stage's Cs samples vcm through dz, smpi, scp and scn open.
       The extracted core gives 62.0 to 67.6 degrees at the locked corners.
     - Row ota_pm_pass (at least 60 degrees) at every corner, and
       ``make crossings``.
   * - 22
     - The noise estimate took the sampled noise as 2kT/(Cs+Cf). The top
       plates open first, so each side freezes the charge noise of Cs, Cf
       and Cp together, which raises the variance by 1 + Cp/(Cs+Cf), about
       1.7 times with the measured Cp of 178 fF.
     - minor
     - The model takes 2kT(Cs+Cf+Cp)/(Cs+Cf)^2 with the Cp that its .noise
       deck measures. The input-referred noise of a stage sample at tt is
       288 uV rms, against 243 uV without Cp.
     - tests/test_parameters.py (test_sampled_noise_counts_the_summing_node),
       and the model rows.
   * - 23
     - model_agree compares two rms errors that quantisation dominates, so
       an uncorrelated model error up to about 0.33 LSB rms would pass its
       0.15 LSB.
     - minor
     - The adc bench prints the code-by-code difference of the model and
       the transistors over the same 32 conversions.
     - Row model_codes (rms of the difference at most 0.5 LSB) at every
       corner.
   * - 24
     - The settle bench stepped d = 0 alone, with its switches driven
       straight from sources, so the references never switched or drooped,
       and stage 1's comparators and logic were absent.
     - minor
     - Stage 1 is the whole stage, its switches driven through the stage
       logic from the phases. Three runs: d = 0 forced at 0.2 V, and a
       full-scale 0.5 V either way, where the comparators decide d = +1 or
       -1 and Cs switches onto a reference. The row takes the slowest.
     - Row settle at every corner. At tt the d = +1 and -1 steps take 17.2
       and 17.0 ns against 16.7 ns for d = 0, and the reference droops by
       0.3 mV.
   * - 25
     - The locked corners pair slow nfets with slow pfets and fast with
       fast. At sf the chain's cm_error reached 26.0 mV, and the
       converter's cal_cm_shift missed at one mixed corner.
     - serious
     - The bias replicas did not copy the extracted core, whose devices the
       kit shifts by their single-finger width; with the replicas fixed, the
       top-plate nfet's charge at sf left the tail cascode short of headroom.
       The replicas now take the core's extracted form, the top-plate nfet
       is W 4 and the headroom resistor L 8 (doc/failures.rst, Common mode
       at the mixed-process corners).
     - ``make crossings`` and ``make comp-corners`` at sf and fs at both
       supply and temperature ends (doc/crossings.rst,
       doc/comp_corners.rst), and the adc bench once at two of them.
   * - 26
     - A clean-clone CI run took about 190 CPU minutes, over the 180 of the
       budget and near 100 of the 120 minutes of a 2-core machine.
     - serious
     - The benches, not the checks, were made cheaper (doc/failures.rst,
       Converter at trtol 1 and the entries beside it).
     - Two clean-clone CI runs, with their CPU and wall time in the README.
   * - 27
     - ota, mdac_core, bias and stage_logic were typed out by Python, and
       every sheet, the hand-written ones too, held no wire at all.
     - minor
     - The sheets are the sources and are drawn by hand with wires; the
       writers are gone. Each redrawn netlist was compared with the last
       generated one by netgen with the kit's setup: ota 48 devices,
       mdac_core 75, comparator 33, stage_logic 126, bias 41, each a unique
       match with no property error. ``make sheets`` exports the pictures
       in the datasheet.
     - lvs of mdac_core; fault pfet_cascode_bias, which now patches
       xschem/ota.sch and the layout.
   * - 28
     - xschem/xschemrc read PDK, and netlisting stopped with exit 10 where
       only PDK_ROOT was set.
     - minor
     - PDK defaults to sky130A.
     - ``env -u PDK make netlist``.
   * - 29
     - At one mixed-process crossing a comparator sample gave no figure:
       its NAND latch started at mid-rail, and at the first edge its output
       rose and fell again, which the decision-delay reading took as two
       changes.
     - minor
     - The comp bench starts both latches in the state of their first
       decision. The converter fixture does the same for every comparator.
     - ``make comp-corners`` at the crossings.
   * - 30
     - The figure tables gave an earlier design's run: settle a fifth short,
       ota_offset 19% low.
     - minor
     - Regenerated from the clean-clone CI run of the shipped design;
       figures not rerun withdrawn.
     - Each table names its run.

Review of the calibration engine and model
------------------------------------------

The sequencer, the real-number model, the model bench and the logic bench
were read by one reviewer who had no part in them, given the specification,
the plan and the project. The reviewer ran the model and the engine in
Icarus and small numpy checks, and no ngspice. Its findings are numbered
apart from the others.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - In a mismatch sample the block bench's stage already carries the
       sample's transistor draw, and the model copied its offset to all six
       stages before adding its own draws. The model's offsets then had a
       sigma of 3.4 to 4.8 mV with a shared part, and in one sample the
       converter moved by 7.1 LSB, leaving the ramp 1.5 LSB from missing
       code 255.
     - serious
     - In a mismatch sample stage 1 keeps its measured figures and stages 2
       to 6 draw their offsets about zero. The ramp overdrives both ends by
       10%, and the bench prints the hits of both end codes.
     - tests/test_parameters.py, and row model_dnl over 20 samples.
   * - C2
     - valid stayed high during calibration and for the four conversions
       after cal_done, with codes made in pass or calibration mode (164 and
       165 at zero input).
     - minor
     - valid falls when a calibration starts, stays low while cal_busy is
       high, and rises on the fifth clk edge after cal_done.
     - Logic bench, and tests/test_rtl.py.
   * - C3
     - A cal_start on a load's last edge was dropped while cal_done stayed
       high. A coef_load held over the end of a calibration resumed the
       shift and overwrote the new registers. A cal_start held high
       restarted the calibration at once.
     - minor
     - A calibration starts on a rising edge of cal_start. An accepted load
       edge clears cal_done, and a load refused during a calibration stays
       refused until coef_load has been seen low.
     - Logic bench (handshake run), and tests/test_rtl.py.
   * - C4
     - The model drew each capacitor unit with the sigma of the kit's
       process variation term, about six times the kit's matching figure
       (sw_mm_cmim of the kit's device models, 0.47% um).
     - minor
     - The unit sigma is 0.47% um over a 3 um unit.
     - tests/test_parameters.py.

