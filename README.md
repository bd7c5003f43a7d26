# gaincal-pipeline

gaincal-pipeline is an 8-bit, 7 MS/s pipelined ADC for the baseband of a DECT
receiver on SKY130 at 1.8 V. Six identical 1.5-bit stages, each a
bottom-plate-sampled flip-around MDAC around a fully differential telescopic
cascode OTA, are followed by a 2-bit flash. The OTA's single stage gives about
55 dB, so each stage's interstage gain and DAC step fall slightly short of
their design values. A foreground calibration engine in SystemVerilog measures
them and corrects the code digitally, in place of a second amplifier stage.

```
 vinp/vinn ─► stage1 ─► stage2 ─► stage3 ─► stage4 ─► stage5 ─► stage6 ─► flash
              │ hi,lo    │          │          │          │          │        │ f2..f0
              ▼          ▼          ▼          ▼          ▼          ▼        ▼
            ┌──────────── gaincal_engine (align, correct, estimate) ─────────────► code[7:0], valid
            └─► force and calibration lines to each stage
 bias (low-voltage cascode from iref, vcmi replica)   ref_ladder (taps, 100 pF decoupling)
 clock_driver (ph1, ph1e, ph2, ph2e and complements)
```

Full scale is 1 V peak-to-peak differential about VCM = 0.85 V, with the
references VREFP and VREFN at VCM ± 0.25 V. The interstage gain is 2.4 (Cs and
Cf of 7 and 5 units of 20 fF on cap_mim_m3_1), so the stages and the flash give
about 9.5 raw bits, which the engine scales to 8.

## Results

The figures below are printed by the whole `signoff run` of each
configuration inside `make check`, run by .ci/run on a clean clone on
2026-12-25. mdac_core, the core of every stage (OTA, capacitors and switches),
is simulated as extracted from its drawn layout (capacitance only) in every
bench that uses it, and the other leaf cells (comparator, stage_logic, bias,
ref_ladder, clock_driver) from their xschem schematics, with junction areas
and the 20 fF a side of wire between stages. signoff labels such a row
"met on the schematic", because not every cell under it is drawn. The
real-number model is not built, so no figure comes from it.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| convert_tt, convert: sine-fit rms error, 32 calibrated conversions, -1 dBFS 656.25 kHz (adc) | at most 0.5 LSB | 0.2979 | 0.3054 | 0.2957 | 0.3052 |
| power: vdd supply power while converting (adc; the ladder is fed from the external references and not counted), judged at tt | at most 14 mW | 2.077 | 1.808 | 1.835 | 2.429 |
| settle: stage 1 to 0.1% of a full-scale residue step (settle) | at most 55 ns | 15.56 | 17.16 | 25.57 | 18.39 |
| ota_gain: OTA DC gain, loaded by the next stage (ota) | at least 50 dB | 57.42 | 56.46 | 54.49 | 57.62 |
| ota_pm: differential loop phase margin (ota) | 60 to 75 deg | 73.37 | 72.46 | 73.95 | 73.9 |
| cmfb_pm: common-mode loop phase margin (ota) | at least 45 deg | 80.01 | 82.24 | 80.9 | 80.37 |
| startup: bias and OTA common mode settled after the supply ramp (startup) | at most 10 us | 0.163 | 0.198 | 0.177 | 0.128 |
| comp_offset: comparator offset sigma, 30 fixed-seed mismatch samples (comp) | at most 15 mV | 8.054 | 8.53 * | 8.63 * | 7.90 * |
| cmfb_pm_sample: common-mode loop phase margin while sampling, outputs shorted (ota) | at least 45 deg | 58.6 | 53.63 | 56.37 | 61.64 |
| ota_pm_cal: differential loop phase margin, next stage in calibration sampling (ota) | at least 60 deg | 70.63 | 67.24 | 70.33 | 71.58 |
| ota_offset: OTA input offset sigma of one stage, 30 fixed-seed mismatch samples (ota_offset) | at most 3.19 mV | 2.011 | - | - | - |
| cal_cm_shift: summing-node common mode, calibration against normal sampling (adc) | at most 10 mV | 3.145 | 1.722 | 2.76 | 4.826 |
| pass_error: residue of a stage in pass against its input, less its offset (adc) | at most 5 mV | 0.6182 | 1.011 | 2.062 | 0.8518 |
| stage_fit_rms: worst stage's residue fit rms within 0.8 Vref (adc) | at most 0.5 mV | 0.05302 | 0.04528 | 0.1868 | 0.1432 |
| review_flash_errors: misread flash codes, stage 6 with the flash (review_flash) | at most 0 | 0 | 0 | 0 | 0 |
| review_force_error: stage 2 residue with force_d toggled mid-phase (review_force) | at most 0.1 % | 0.0468 | 0 | 0.0001 | 0.0008 |
| cm_error: output common mode of three chained stages (chain) | at most 20 mV | 10.01 | 17.32 | 7.98 | 14.44 |

\* The whole run judges the mismatch rows (comp_offset, ota_offset) at tt
alone, as the specification's mismatch rows are. The comparator's other
corners come from `make comp-corners` (30 samples a corner, schematic), which
writes doc/comp_corners.rst with each worst sample's margin inside the
redundancy window.

mdac_core's own configuration (signoff/mdac_core.toml, kind analog) ends in
SIGNOFF PASS: DRC finds no error in the kit's KLayout deck or in Magic's full
rules, LVS matches its 122 schematic devices and 36 ports, and its planted
capacitor_via fault (a missing via in the capacitor array) is caught by LVS.

| Row (mdac_core alone) | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| input_capacitance: capacitance at inp / inn while the core samples, fF (mdac_core_input) | at most 590 fF | 504 / 511 | 528 / 535 | 554 / 561 | 466 / 472 |
| core_area: area of the drawn core, um2 | at most 15000 um2 | 13988 | - | - | - |

review_flash also saw all four flash codes, in order, at every corner (rows
review_flash_codes and review_flash_monotonic). The power figures at the
other corners are printed by the same runs; the specification judges power
at tt alone. Both planted faults of gaincal.toml are caught: pfet_cascode_bias
(the pfet cascode gates on the nfet cascode bias line, in the schematic and
in the layout, so the extracted core carries it) fails ota_gain, and
estimator_sign fails the RTL tests.

Each block's shortest bench was also run once at five crossings of the
specification's ranges (`make crossings`, mdac_core extracted). Every row was
met there. The thinnest margins were ota_pm at 74.58 degrees (fast, 85 C,
1.62 V, passives high) and cm_error at 18.38 mV (slow, -20 C, 1.62 V,
passives low). doc/crossings.rst gives every figure. At the locked corners
the thinnest are ota_pm at ss_hot (1.05 degrees under its maximum) and
cm_error at ss_cold (2.7 mV under its limit).

ota_offset is 2.01 mV on the extracted core, against 3.19 mV on the
schematic (`signoff sim signoff/gaincal.toml ota_offset --corner tt`, before
the nfet cascode was lengthened and the calibration load added). The
extracted netlist gives every finger its own mismatch draw, but why the two
differ was not investigated.

Not met, and listed in signoff/pending:

- Not built yet: the real-number model and its rows (model_sndr, model_dnl,
  model_agree and the stretch rows), the calibration sequencer, the engine's
  logic rows (logic_bench, logic_reset), the OpenROAD flow and its rows
  (flow_route, flow_slack_slow, flow_slack_fast), the threshold fault that
  must move a model figure, and the noise estimate. The transistor run takes
  its coefficients from the stage bench through the engine's estimator in
  Icarus, not from a calibration sequence run on the converter.
- The OTA's gain at a full-scale swing of 0.25 V a side is 40.8 dB at ss_hot
  on the schematic, against the 46 dB that the plan budgets (ota_swing_gain).
- The drawn core has a systematic output offset near -4.8 mV a stage at tt,
  from an unbalanced coupling of the top-plate clock line to the two summing
  nodes (core_offset_balance).
- The estimator's test with readings 1.25 mV inside a flash threshold misses
  its bound of 0.05 step and runs as an expected failure
  (estimator_beside_threshold).

Run times on this machine (eight cores):

- The whole of .ci/run on a clean clone, with nothing else running: 19 min
  42 s of wall time and 139 CPU minutes (8,292 s user, 51 s system). A
  second clean run, on the commit whose only later changes are to the
  README, the datasheet and signoff/pending, took 20 min 21 s and 147 CPU
  minutes and printed the same figures. A 2-core machine would need about
  75 minutes of its 120.
- The adc bench, inside that run with up to eight simulations sharing the
  eight cores: 14.8 to 16.4 min of wall time a corner (tt 16.2). ngspice runs
  on one thread, so each corner took at most that much CPU time, under the
  18-minute budget for the extracted cores. About 4.5 minutes of it is the
  stage bench and the rest the 32 conversions. The KLU solver gave the same
  time steps and waveforms within 20 uV in about 40% less time than the
  default solver, and is used in both simulations.

## Commands

Run the whole converter at the typical corner and print its figures:

    make tt

Build everything from source, run the tests, and sign off every configuration
in signoff/ (this is what CI runs):

    make check

`make check` needs `signoff`, the project's sign-off command, on the PATH. It
simulates every bench at every corner of the locked limits and holds each
figure to the specification. Only a run whose last line is `SIGNOFF PASS` is
signed off. A row that is not met yet stands in signoff/pending with its
reason, and `make check` prints that list at the end. The other tools are
ngspice with XSPICE and d_cosim, xschem, Magic, Netgen, KLayout, Icarus
Verilog, Yosys, and Python 3 with numpy, scipy and pytest, all of which
.ci/run installs or checks for.

Draw mdac_core (build/gds/mdac_core.gds, which is not committed), or run the
longer sweeps that CI leaves out and that write their pages in doc/:

    make layout
    make crossings       # every short bench at five crossings of the ranges
    make comp-corners    # the comparator's 30 mismatch samples at each corner

doc/plots.py writes the datasheet's plots from a run folder, and
doc/layout_plot.py the picture of the layout from the GDS. The first needs
matplotlib and the second KLayout's Python module, which `make check` does
not use.

## Layout of the project

| Folder | Holds |
|---|---|
| xschem | leaf schematics (ota, mdac_core, bias typed out by draw_core.py, stage_logic by draw_logic.py, the rest hand-written) and the xschemrc |
| spice | stage, flash and adc, written by hand |
| layout | the Magic Tcl script that draws mdac_core |
| rtl | the calibration engine and its co-simulation wrapper |
| benches | ngspice decks, the adc bench and the post scripts |
| gaincal | Python measurement code |
| signoff | the configurations (gaincal, and mdac_core of kind analog), the copy of the locked limits, and pending |
| doc | datasheet, design review, design failures, crossings, comparator corners and plots |
| tests | pytest tests, their cases and the planted fault patches |
