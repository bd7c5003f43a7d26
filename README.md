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

RESULTS_TABLE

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
