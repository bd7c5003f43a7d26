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

Every figure below is from the schematic netlists (xschem leaf cells with
junction areas and estimated wire loads, in ngspice), as printed by the
whole `signoff run` inside `make check`, run by .ci/run on a clean clone on
2026-12-25. No layout is drawn yet, so no figure comes from an extracted
netlist, and the real-number model is not built, so no figure comes from it.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| convert_tt, convert: sine-fit rms error, 32 calibrated conversions, -1 dBFS 656.25 kHz (adc) | at most 0.5 LSB | 0.3072 | 0.2613 | 0.3052 | 0.2975 |
| power: vdd supply power while converting (adc; the ladder is fed from the external references and not counted), judged at tt | at most 14 mW | 2.0517 | 1.7939 | 1.8205 | 2.3902 |
| settle: stage 1 to 0.1% of a full-scale residue step (settle) | at most 55 ns | 7.91 | 11.5 | 16.25 | 8.89 |
| ota_gain: OTA DC gain, loaded by the next stage (ota) | at least 50 dB | 57.69 | 56.43 | 54.46 | 58.13 |
| ota_pm: differential loop phase margin (ota) | 60 to 75 deg | 70.53 | 72.73 | 73.13 | 70.28 |
| cmfb_pm: common-mode loop phase margin (ota) | at least 45 deg | 79.71 | 81.95 | 80.64 | 80.09 |
| startup: bias and OTA common mode settled after the supply ramp (startup) | at most 10 us | 0.128 | 0.168 | 0.163 | 0.118 |
| comp_offset: comparator offset sigma, 30 fixed-seed mismatch samples (comp) | at most 15 mV | 8.05 | 8.53 * | 8.63 * | 7.90 * |
| cal_cm_shift: summing-node common mode, calibration against normal sampling (adc) | at most 10 mV | 2.02 | 2.72 | 6.18 | 3.66 |
| review_flash_errors: misread flash codes, stage 6 with the flash (review_flash) | at most 0 | 0 | 0 | 0 | 0 |
| review_force_error: stage 2 residue with force_d toggled mid-phase (review_force) | at most 0.1 % | 0.0004 | 0.0003 | 0.0003 | 0.0031 |
| cm_error: output common mode of three chained stages (chain) | at most 20 mV | 8.62 | 6.33 | 5.46 | 10.65 |

\* The whole run judges comp_offset at tt alone, as the specification's
mismatch rows are. The other three corners come from
`signoff sim signoff/gaincal.toml comp --corner C`, run once each with the
same circuits and comp bench.

review_flash also saw all four flash codes, in order, at every corner (rows
review_flash_codes and review_flash_monotonic). The power figures at the
other corners are printed by the same runs; the specification judges power
at tt alone.

Not met, because not built yet, and listed in signoff/pending: the model
rows (model_sndr, model_dnl, model_agree and the stretch rows
model_sndr_uncal and model_sndr_stretch), the engine's logic rows
(logic_bench, logic_reset) and the OpenROAD flow rows (flow_route,
flow_slack_slow, flow_slack_fast). The calibration sequencer, the layout of
mdac_core with its extracted re-simulation, the planted faults that need the
model or the layout, the runs at the crossings of the specification's ranges
and the noise estimate are also not built. The transistor run takes its
coefficients from the stage bench through the engine's estimator in Icarus,
not from a calibration sequence run on the converter. The estimator's test
with readings 1.25 mV inside a flash threshold misses its bound of 0.05 step
and is kept as an expected failure (doc/failures.rst).

Run times, measured on this machine (eight cores):

- adc bench alone at tt (`make tt`): 14 min 19 s of CPU, under the budget of
  15 CPU minutes a corner. The other corners were not timed alone since the
  flash's kickback neutralisation went in; inside the first clean run of
  `make check` below, with eight simulations sharing eight cores, they took
  13.7 to 15.9 min of wall time each. Before that change, with a 2 ns time step, the four corners took 17.5
  to 19.8 CPU minutes. A 5 ns step, which the plan allows, brought tt from
  19.2 to 18.0 minutes with every figure unchanged, and was kept; no saved
  node was dropped and the circuit was not cut.
- A 4-cycle run of the converter at tt, before the flash change: 132 s of
  CPU, including the operating point.
- The whole of .ci/run on a clean clone: 16 min 14 s of wall time and
  117 CPU minutes, with nothing else running. A second clean run after the
  last change to signoff/pending took 19 min 53 s and 121 CPU minutes, with
  an 8-minute comparator run sharing the machine, and printed the same
  figures.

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
ngspice with XSPICE and d_cosim, xschem, Icarus Verilog, Yosys, and Python 3
with numpy, scipy and pytest, all of which .ci/run installs or checks for.

doc/plots.py writes the datasheet's plots from a run folder and needs
matplotlib, which `make check` does not use.

## Layout of the project

| Folder | Holds |
|---|---|
| xschem | leaf schematics (ota, mdac_core, bias typed out by draw_core.py, stage_logic by draw_logic.py, the rest hand-written) and the xschemrc |
| spice | stage, flash and adc, written by hand |
| rtl | the calibration engine and its co-simulation wrapper |
| benches | ngspice decks, the adc bench and the post scripts |
| gaincal | Python measurement code |
| signoff | the configuration, the copy of the locked limits, and pending |
| doc | design review and design failures |
| tests | pytest tests and their cases |
