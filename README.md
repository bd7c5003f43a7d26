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

The figures below were printed by .ci/run on a clean clone of commit
26c1223, by the whole `signoff run` of each configuration inside
`make check`; the commits after it change only documents, their
generators and the pending list. The table is printed from that run's
values.csv files by `doc/results.py RUN --markdown`, which also writes
doc/results.rst for the datasheet. In the source column,
"transistors, core extracted" means ngspice with mdac_core, the core of
every stage (OTA, capacitors and switches), extracted from its drawn layout
(capacitance only) and the other leaf cells (comparator, stage_logic, bias,
ref_ladder, clock_driver) from their xschem schematics, with junction areas
and the 20 fF a side of wire between stages. signoff labels such a row "met
on the schematic", because not every cell under it is drawn. The comp bench
simulates the comparator's schematic alone. The model rows come from the
real-number model, whose parameters the model bench measures at the same
corner on a one-stage transistor bench with mdac_core extracted. The logic
rows come from the engine's RTL around the model in Icarus, the flow rows
from the engine's routed layout, and the last two rows from mdac_core's own
configuration.

| Row | Limit | Source | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| convert_tt | at most 0.5 LSB | transistors, core extracted | 0.2933 | - | - | - |
| convert | at most 0.5 LSB | transistors, core extracted | 0.2933 | 0.2787 | 0.3033 | 0.288 |
| power | at most 14 mW | transistors, core extracted | 2.08 | - | - | - |
| settle | at most 55 ns | transistors, core extracted | 17.17 | 17.12 | 25.32 | 21.59 |
| ota_gain | at least 50 dB | transistors, core extracted | 56.19 | 55.02 | 53.9 | 56.59 |
| ota_pm | at least 60 deg, at most 75 deg | transistors, core extracted | 73.61 | 72.68 | 74.11 | 74.07 |
| cmfb_pm | at least 45 deg | transistors, core extracted | 80.77 | 82.67 | 81.25 | 81.21 |
| startup | at most 10 us | transistors, core extracted | 0.148 | 0.187 | 0.173 | 0.112 |
| comp_offset | at most 15 mV | transistors, comparator schematic | 8.043 (sigma of 30 samples) | - | - | - |
| model_sndr | at least 46 dB | model, block bench extracted | 47.9 | 47.98 | 47.79 | 47.87 |
| model_dnl | at most 0.5 LSB | model, block bench extracted | 0.3114 to 0.4685 (20 samples) | - | - | - |
| model_agree | at most 0.15 LSB | model against transistors | 0.0094 | 0.0126 | 0.0323 | 0.0089 |
| model_sndr_uncal | at least 44 dB (stretch) | model, block bench extracted | 47.63 | 47.72 | 47 | 47.17 |
| model_sndr_stretch | at least 48 dB (stretch) | model, block bench extracted | 47.9 | 47.98 | 47.79 | 47.87 |
| logic_bench | at most 0 | RTL and model | 0 | - | - | - |
| logic_reset | at most 0 | RTL and model | 0 | - | - | - |
| flow_route | at most 0 | engine layout | 0 | - | - | - |
| flow_slack_slow | at least 0 ns | engine layout | 0.6503 | - | - | - |
| flow_slack_fast | at least 0 ns | engine layout | 0.1968 | - | - | - |
| cmfb_pm_sample | at least 45 deg | transistors, core extracted | 60.79 | 55.82 | 57.89 | 63.9 |
| ota_pm_cal | at least 60 deg | transistors, core extracted | 70.73 | 67.45 | 70.44 | 71.68 |
| ota_pm_pass | at least 60 deg | transistors, core extracted | 66.37 | 62.03 | 65.82 | 67.62 |
| ota_offset | at most 3.19 mV | transistors, core extracted | 2.897 (sigma of 30 samples) | - | - | - |
| cal_cm_shift | at most 10 mV | transistors, core extracted | 2.135 | 1.254 | 2.21 | 3.413 |
| pass_error | at most 5 mV | transistors, core extracted | 1.615 | 1.789 | 2.579 | 2.47 |
| stage_fit_rms | at most 0.5 mV | transistors, core extracted | 0.02059 | 0.01216 | 0.09805 | 0.03955 |
| model_codes | at most 0.5 LSB | model against transistors | 0.3062 | 0.3062 | 0.25 | 0.1768 |
| review_flash_codes | at least 4 | transistors, core extracted | 4 | 4 | 4 | 4 |
| review_flash_monotonic | at least 1 | transistors, core extracted | 1 | 1 | 1 | 1 |
| review_flash_errors | at most 0 | transistors, core extracted | 0 | 0 | 0 | 0 |
| review_force_error | at most 0.1 % | transistors, core extracted | 0.0015 | 0.0038 | 0.001 | 0.0045 |
| cm_error | at most 20 mV | transistors, core extracted | 7.77 | 9.53 | 6.78 | 11.34 |
| input_capacitance | at most 590 fF | extracted layout | 504.6, 511.5 | 528.4, 535.3 | 554.2, 561.1 | 465.6, 472.2 |
| core_area | at most 15000 um2 | extracted layout | 14354 | - | - | - |

The mismatch rows (comp_offset, ota_offset, model_dnl) are judged at tt
alone, as the specification's mismatch rows are. ota_offset is 2.897 mV
sigma over 30 fixed-seed samples of the extracted core, 9% under its
3.19 mV. The comparator's offset at the other corners is on the page
Comparator offset at the corners (doc/comp_corners.rst), which
`make comp-corners` wrote before the comp bench started its latches in the
state of their first decision; it has not been rerun since. power is judged
at tt; the same run printed 1.81, 1.84 and 2.43 mW at ss_cold, ss_hot and
ff_hot.

mdac_core's own configuration (signoff/mdac_core.toml, kind analog) ends in
SIGNOFF PASS in that run: DRC finds no error in the kit's KLayout deck or in
Magic's full rules, LVS matches its 122 schematic devices and 36 ports,
extraction finds 1,255 fF of wiring, and its planted capacitor_via fault (a
missing via in the capacitor array) is caught by LVS.

review_flash saw all four flash codes, in order, at every corner (rows
review_flash_codes and review_flash_monotonic). The three planted faults of
gaincal.toml are caught: pfet_cascode_bias (the pfet cascode gates on the
nfet cascode bias line, in the schematic and in the layout, so the extracted
core carries it) fails ota_gain at two corners (33.99 dB at ss_cold),
comparator_taps (the stage comparators' threshold pair on the flash taps in
spice/stage.sp) fails model_sndr at every corner (34.6 to 35.1 dB), and
estimator_sign (the sign of a DAC step swapped in the estimator) fails
logic_bench (91 failures).

At the locked corners the thinnest margins are ota_pm at ss_hot (74.11
degrees, 0.89 under its maximum), ota_pm_pass at ss_cold (62.03 degrees,
2.03 over its minimum) and model_sndr at ss_hot (47.79 dB, 1.79 over).
Each block's shortest bench was also run once at fourteen crossings of the
specification's ranges, the mixed-process corners sf and fs among them
(`make crossings`, mdac_core extracted, on 556c63c, whose circuits and
benches are those of 26c1223), and the adc bench once at two of them. Every
row was met there. The thinnest margins were ota_pm at 74.68 degrees (slow
nfet, fast pfet, 85 C, 1.62 V, passives high) and cm_error at 17.99 mV
(fast nfet, slow pfet, -20 C, 1.62 V, passives low), and settle took 12.1
to 30.9 ns.
doc/crossings.rst gives every figure.

The stretch row model_sndr_stretch (48 dB after calibration) is missed at
every corner, by 0.02 to 0.21 dB. A stretch row is printed and gates
nothing.

Not met, and listed in signoff/pending:

- Stage 6's calibration readings lie 1.4 flash steps out, and the triangle
  averages them exactly only within 0.5 to 1.5 steps. OTA offsets of
  3 sigma of one sign in all six stages take stage 6's calibration residue
  to 0.628 V and bias D6 (calibration_offset_range). Three attempts are
  recorded in doc/calibration_attempts.rst.
- The OTA's gain at a full-scale swing of 0.25 V a side at ss_hot is
  45.1 dB on the schematic with the summing nodes at vcmi, and 41.0 dB with
  them 35 mV above it as in the converter (`make ota-swing`), against the
  46 dB that the plan budgets (ota_swing_gain).
- The loop crossover of the extracted core is 47.1 to 60.5 MHz in the run
  above, under the 80 MHz that the plan budgets (ota_crossover). The
  attempts on both OTA rows are in doc/ota_attempts.rst.
- The estimator's test with readings 1.25 mV inside a flash threshold misses
  its bound of 0.05 step (D1 is 2.92 steps off) and runs as an expected
  failure (estimator_beside_threshold). Its attempts are in the same page.
- The whole of CI is over its budget (ci_budget), as the run times below
  give.

Run times on this machine (eight cores):

- The whole of .ci/run on a clean clone of 26c1223, with no other
  simulation running: 47 min 41 s of wall time and 276 CPU minutes
  (16,416 s user, 161 s system), exit 0, with both configurations ending in
  SIGNOFF PASS.
  This is over the project's budget of about 180 CPU minutes and 30 minutes
  on eight cores; a 2-core machine would need at least 138 minutes, over
  the 120 that CI allows.
- Each bench's wall time a run inside that run, with the machine full, is an
  upper bound on its CPU time, because ngspice runs on one thread: adc 23.4
  to 25.1 minutes a corner (about 9 of it the stage bench), model 2.5 to
  3.7 minutes (24 runs), chain up to 4.2, settle up to 2.9, review_flash up
  to 1.7, review_force up to 1.5, ota up to 0.9, comp up to 0.6 (30 runs),
  and ota_offset and startup up to 0.15 minutes. The logic bench takes
  4 seconds. The flow bench started 24 minutes into the run and took 17.3
  minutes of wall time and 29.0 CPU minutes on two threads. The three
  faults took 5.8 minutes.
- `signoff sim signoff/gaincal.toml model --corner tt` alone, with the
  machine otherwise idle, ran its 21 runs (tt and 20 mismatch samples) in
  8 min 22 s of wall time and 3,470 CPU seconds, about 165 a run.
- The KLU solver gave the adc bench the same time steps and waveforms within
  20 uV in about 40% less time than the default solver. The chain,
  review_flash and review_force benches use it. The last two write their
  waveforms with 12 digits, because its steps near an edge can be 0.1 ps
  apart.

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
Verilog, Yosys, OpenROAD with the stock OpenROAD flow ($FLOW_HOME), and
Python 3 with numpy, scipy and pytest, all of which .ci/run installs or
checks for.

Draw mdac_core (build/gds/mdac_core.gds, which is not committed), or run the
longer sweeps that CI leaves out and that write their pages in doc/:

    make layout
    make flow            # the engine through the stock OpenROAD flow, as the flow bench runs it
    make crossings       # every short bench at fourteen crossings of the ranges
    make comp-corners    # the comparator's 30 mismatch samples at each corner and crossing
    make ota-swing       # the OTA's gain at a full-scale swing, schematic, tt and ss_hot
    make sheets          # pictures of the leaf sheets in doc/img (SHEETS="ota mdac_core" for some)

doc/plots.py writes the datasheet's plots from a run folder, doc/results.py
its table of every row from the run's values.csv files (and, with
--markdown, the README's), doc/crossings.py the page of the crossings,
doc/calibration_attempts.py the figures of doc/calibration_attempts.rst from
the numpy twin, and doc/layout_plot.py the picture of the layout from the
GDS. doc/plots.py needs matplotlib and doc/layout_plot.py KLayout's Python
module, which `make check` does not use. `make sheets` converts xschem's SVG
with rsvg-convert (Debian package librsvg2-bin) and pngquant, which CI does
not need either.

## Layout of the project

| Folder | Holds |
|---|---|
| xschem | leaf schematics, each drawn by hand in xschem, their symbols and the xschemrc |
| spice | stage, flash and adc, written by hand |
| layout | the Magic Tcl script that draws mdac_core |
| rtl | the calibration engine and its co-simulation wrapper |
| model | the real-number SystemVerilog model, one module a block |
| flow | the OpenROAD configuration, constraints and script of the engine |
| benches | ngspice decks, the adc, model and logic benches and the post scripts |
| gaincal | Python measurement code |
| signoff | the configurations (gaincal, and mdac_core of kind analog), the copy of the locked limits, and pending |
| doc | datasheet, its generated results table, design review, design failures, crossings, comparator corners, the attempts on the open rows, plots, and pictures of the sheets |
| tests | pytest tests, their cases and the planted fault patches |
