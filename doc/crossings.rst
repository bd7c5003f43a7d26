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
(``SIM_JOBS=3``), which writes a scratch configuration that adds these
corners to signoff/gaincal.toml and runs ``signoff sim`` on each testbench
with no mismatch. The comp testbench therefore gives one nominal comparator,
and its offset is not judged against the sigma row. mdac_core is simulated as
extracted from its layout in every testbench, and the other blocks from their
schematics.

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
     - 56.58
     - 53.60
     - 53.15
     - 58.80
     - 57.72
   * - ota_pm, deg (ota)
     - 60 to 75
     - 71.46
     - 74.21
     - 74.58
     - 73.68
     - 73.43
   * - cmfb_pm, deg (ota)
     - at least 45
     - 80.16
     - 81.54
     - 82.79
     - 80.39
     - 78.99
   * - cmfb_pm_sample, deg (ota)
     - at least 45
     - 53.17
     - 63.28
     - 64.23
     - 61.78
     - 55.11
   * - ota_pm_cal, deg (ota)
     - at least 60
     - 66.89
     - 71.71
     - 71.74
     - 71.30
     - 70.65
   * - settle, ns (settle)
     - at most 55
     - 14.29
     - 21.56
     - 26.92
     - 11.82
     - 23.54
   * - startup, us (startup)
     - at most 10
     - 0.148
     - 0.143
     - 0.188
     - 0.123
     - 0.253
   * - comparator offset, mV (comp, nominal)
     - not judged
     - 3.86
     - 4.29
     - 5.29
     - 2.14
     - 1.54
   * - comparator decision, ns (comp, nominal)
     - not judged
     - 1.60
     - 0.95
     - 1.00
     - 0.65
     - 0.89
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
     - 0.0003
     - 0.0002
     - 0.0000
     - 0.0003
   * - cm_error, mV (chain)
     - at most 20
     - 18.38
     - 17.30
     - 16.39
     - 12.94
     - 6.71

review_flash also saw all four flash codes in order at every crossing. Every
block works and every row is met at every crossing. The smallest margins are
ota_pm at ff_hot_1v62_high_rc (0.42 degrees under its upper limit) and
cm_error at ss_cold_low_rc (1.6 mV).
