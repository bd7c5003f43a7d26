OTA swing gain and loop crossover
================================

Two budgets of the plan for the OTA, its gain at full swing and its loop
crossover, are open in signoff/pending (ota_swing_gain and ota_crossover).
This page keeps the design attempts made on them. Each attempt is a commit
of its own in the project's history, followed by its revert where it was
dropped.

Swing gain is the incremental DC gain of the OTA with its bias cell at a
differential output of 0.5 V (0.25 V a side), from the DC sweep of
benches/ota_swing.spice (``make ota-swing``, schematic). It is given with the
summing nodes at vcmi and 35 mV above it, as they sit in the converter. The
other figures come from ``signoff sim signoff/gaincal.toml BENCH --corner
...`` with ``--schematic`` unless they are marked extracted.

Swing gain
----------

The sweep of the committed OTA at ss_hot shows both outputs short of
headroom at 1.62 V. On the high output the pfet cascode had 0.137 V against
a Vdsat of 0.218 V, and on the low output the nfet cascode had 0.164 V
against 0.177 V, while the tail cascode kept 0.225 V against 0.090 V.

.. list-table:: Swing gain attempts (ss_hot, summing nodes at vcmi / 35 mV above)
   :header-rows: 1

   * - Attempt
     - Change
     - Figures
     - Verdict
   * - Start
     - Load W 15, pfet cascode W 10, vbpc diode W 3, headroom resistor L 9
     - 40.3 / 35.9 dB (53.4 / 49.7 dB at tt)
     - The row is open
   * - 1
     - vbpc diode W 3 to 5, for more Vsd on the pfet cascode
     - 40.0 / 35.6 dB, and ota_gain fell by 2.6 to 2.9 dB
     - Dropped
   * - 2
     - Pfet load and cascode twice as wide, diode W 6
     - 41.8 / 36.9 dB, every ota row held
     - Dropped, because the nfet side still lacked headroom
   * - 3
     - Headroom resistor L 9 to 4, which gives tail headroom to the nfet
       cascode
     - 46.2 / 45.2 dB, but cm_error 27.7 mV at ss_cold (extracted, limit
       20 mV)
     - Dropped
   * - 4
     - Attempt 2 with the headroom resistor at L 6
     - 48.4 / 45.7 dB; ota_gain 54.8 to 57.6 dB, pm 65.7 to 68.4 degrees,
       cm_error 13.1 mV at ss_cold
     - Kept
   * - 5
     - Attempt 4 with the headroom resistor at L 5
     - 49.3 / 47.2 dB, but cm_error 20.5 mV at ss_cold
     - Dropped
   * - 6
     - Attempt 4 drawn, then the headroom resistor at L 7
     - 47.0 / 43.5 dB (54.7 / 51.8 dB at tt); cm_error at most 18.8 mV over
       the crossings and 12.5 mV at ss_cold
     - Replaced by 7
   * - 7
     - Bias replicas matched to the extracted core, top-plate nfet W 4 and
       the headroom resistor at L 8
     - 45.1 / 41.0 dB (54.3 / 51.3 dB at tt); cm_error at most 16.8 mV over
       the locked, crossing and mixed-process corners
     - Kept

Attempt 4 was drawn with the load as W 30 in three fingers and the cascode
as W 20 in two, because fingers over 10 um broke the kit's rule LU.3
(p diffusion within 15 um of a tap) and four fingers took the core to
17,507 um2, over its area bound. Drawn, it gave 48.6 / 45.8 dB at ss_hot,
but the chain's common-mode error reached 21.4 mV at ff, -20 C, 1.98 V with
passives low and 20.0 mV at ff, 85 C, 1.62 V with passives low
(``make crossings``), over its 20 mV limit. The headroom resistor went back
to L 7 (attempt 6), which keeps every crossing within the limit and gives
47.0 dB at ss_hot with the summing nodes at vcmi, 1.0 dB over the budget,
and 43.5 dB with them 35 mV above it, 2.5 dB under. A shorter resistor buys
more swing gain only with the chain's common-mode error over its bound,
because the tail cascode then sits near Vdsat and the triode devices' Vds
follows the summing nodes again. A higher gain at full swing needs a
different stack (a second stage or gain boosting).

Attempt 7 came from the mixed-process corners sf and fs. Once the bias
replicas matched the extracted core, the chain's common-mode error at sf
with low passives reached 39.7 mV at L 7, because the summing nodes there
open below vcmi and the tail cascode runs out of headroom. The resistor at
L 8 costs 1.9 dB of swing gain at ss_hot (page Design failures, Common mode
at the mixed-process corners).

Loop crossover
--------------

The attempts below were made on top of swing attempt 4 and judged on the
schematic, where the committed core crosses over at 83.5, 92.4, 69.7 and
78.0 MHz (tt, ss_cold, ss_hot, ff_hot). The extracted core crosses over at
0.62 to 0.67 times the schematic's figure, because its wiring adds about
63 fF to each summing node.

.. list-table:: Crossover attempts (schematic, tt / ss_cold / ss_hot / ff_hot)
   :header-rows: 1

   * - Attempt
     - Change
     - Figures
     - Verdict
   * - 1
     - Twice the OTA current from the bias generator
     - 112.5 / 128.3 / 68.0 / 96.7 MHz; ota_gain 37.2 dB at ss_hot,
       pm 79.7 degrees at ss_hot, cmfb_pm_sample 30.8 degrees at ss_cold,
       about 1.75 mW more for six stages
     - Dropped
   * - 2
     - Input pair L 0.4 to 0.25, nfet cascode L 2.6 to 2.2
     - 85.5 to 114.8 MHz, every ota row held, but ota_offset 3.92 mV
       against its bound of 3.19 mV
     - Dropped
   * - 3
     - CMFB triode devices W 1.5 and L 0.25, nfet cascode L 2.2
     - 89.8 / 99.2 / 75.3 / 85.0 MHz, but cmfb_pm_sample 19.7 to
       48.0 degrees and swing gain 43.2 dB
     - Dropped

The committed core, drawn with the wide pfets, crosses over at 53.1, 59.6,
46.7 and 48.0 MHz (ota bench, extracted). Reaching 80 MHz at ss_hot and
ff_hot would take about 1.7 times the extracted core's gm/C. Twice the
current gives only 1.36 times the gm and uses up headroom that 1.62 V does
not have, a shorter input pair breaks the offset bound, and the CMFB gates
damp the sampling-phase common-mode loop. Even attempt 2, drawn, is
estimated at 53 to 77 MHz (an estimate, not a simulation). Stage 1 settles
to 0.1% in well under the 55 ns allowed, so the crossover budget costs
settling margin only.
