Crossings of the specification's ranges
=======================================

The locked corners pair slow transistors with high resistors and capacitors
at 1.62 V, and fast transistors with low ones at 1.98 V. Each block's
shortest testbench was also run once at five crossings of the supply (1.62
to 1.98 V), temperature (-20 to 85 C), process and passive ranges:

- ss_cold_low_rc: ss, 1.62 V, -20 C, resistors and capacitors low
- ff_hot_1v62_low_rc: ff, 1.62 V, 85 C, low
- ff_hot_1v62_high_rc: ff, 1.62 V, 85 C, high
- ff_cold_1v98_low_rc: ff, 1.98 V, -20 C, low
- ss_hot_1v98_high_rc: ss, 1.98 V, 85 C, high

The last two crossings name no passives, so they keep the locked corners'
pairing. Every figure below comes from one run of ``make crossings``
(``SIM_JOBS=4``, commit 084d9e9), which writes a scratch configuration that
adds these corners to signoff/gaincal.toml and runs ``signoff sim`` on each
testbench with no mismatch. The comp testbench therefore gives one nominal
comparator, and its offset is not judged against the sigma row. mdac_core is
simulated as extracted from its layout in every testbench, and the other
blocks from their schematics.

.. list-table::
   :header-rows: 1

   * - Row (testbench)
     - Limit
     - ss_cold_low_rc
     - ff_hot_1v62_low_rc
     - ff_hot_1v62_high_rc
     - ff_cold_1v98_low_rc
     - ss_hot_1v98_high_rc
   * - ota_gain, dB (ota)
     - at least 50
     - 55.35
     - 54.34
     - 54.12
     - 57.99
     - 56.87
   * - ota_pm, deg (ota)
     - 60 to 75
     - 71.80
     - 74.31
     - 74.39
     - 73.94
     - 73.53
   * - cmfb_pm, deg (ota)
     - at least 45
     - 80.40
     - 81.77
     - 82.89
     - 80.72
     - 79.11
   * - cmfb_pm_sample, deg (ota)
     - at least 45
     - 54.66
     - 64.08
     - 64.46
     - 62.82
     - 55.40
   * - ota_pm_cal, deg (ota)
     - at least 60
     - 67.35
     - 71.86
     - 71.59
     - 71.62
     - 70.78
   * - settle, ns (settle)
     - at most 55
     - 13.99
     - 19.47
     - 21.22
     - 11.51
     - 19.20
   * - startup, us (startup)
     - at most 10
     - 0.132
     - 0.108
     - 0.148
     - 0.103
     - 0.222
   * - comparator offset, mV (comp, nominal)
     - not judged
     - 4.86
     - 5.30
     - 5.30
     - 1.59
     - 1.65
   * - comparator decision, ns (comp, nominal)
     - not judged
     - 1.59
     - 1.01
     - 0.93
     - 0.64
     - 0.91
   * - review_flash_errors (review_flash)
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - review_force_error, % (review_force)
     - at most 0.1
     - 0.0001
     - 0.0001
     - 0.0001
     - 0.0027
     - 0.0003
   * - cm_error, mV (chain)
     - at most 20
     - 11.07
     - 18.77
     - 17.13
     - 13.10
     - 8.07

review_flash also saw all four flash codes in order at every crossing. Every
block works and every row is met at every crossing. The smallest margins are
ota_pm at ff_hot_1v62_high_rc (0.61 degrees under its upper limit) and
cm_error at ff_hot_1v62_low_rc (1.2 mV). With the bias's headroom resistor
at L 6 instead of L 7, cm_error was 21.4 mV at ff_cold_1v98_low_rc and
20.0 mV at ff_hot_1v62_low_rc, which is why the resistor is L 7.
