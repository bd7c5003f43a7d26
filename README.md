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
CI_DATE. mdac_core, the core of every stage (OTA, capacitors and switches),
is simulated as extracted from its drawn layout (capacitance only) in every
bench that uses it, and the other leaf cells (comparator, stage_logic, bias,
ref_ladder, clock_driver) from their xschem schematics, with junction areas
and the 20 fF a side of wire between stages. signoff labels such a row
"met on the schematic", because not every cell under it is drawn. The
real-number model is not built, so no figure comes from it.

RESULTS_TABLE

\* The whole run judges the mismatch rows (comp_offset, ota_offset) at tt
alone, as the specification's mismatch rows are. The comparator's other
corners come from `make comp-corners` (30 samples a corner, schematic), which
writes doc/comp_corners.rst with each worst sample's margin inside the
redundancy window.

mdac_core's own configuration (signoff/mdac_core.toml, kind analog) ends in
MDAC_VERDICT: DRC finds no error in the kit's KLayout deck or in Magic's full
rules, LVS matches its MDAC_DEVICES devices and 36 ports, and its planted
capacitor_via fault (a missing via in the capacitor array) is caught by LVS.

| Row (mdac_core alone) | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
MDAC_TABLE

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
passives low). doc/crossings.rst gives every figure.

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

RUN_TIMES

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
