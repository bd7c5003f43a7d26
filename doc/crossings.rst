Crossings of the specification's ranges
=======================================

The locked corners pair slow transistors with high resistors and capacitors
at 1.62 V, and fast transistors with low ones at 1.98 V. Each block's
shortest testbench was also run once, on the schematic netlists, at five
crossings of the supply (1.62 to 1.98 V), temperature (-20 to 85 C), process
and passive ranges:

- ss_cold_low_rc: ss, 1.62 V, -20 C, resistors and capacitors low
- ff_hot_1v62_low_rc: ff, 1.62 V, 85 C, low
- ff_hot_1v62_high_rc: ff, 1.62 V, 85 C, high
- ff_cold_1v98_low_rc: ff, 1.98 V, -20 C, low
- ss_hot_1v98_high_rc: ss, 1.98 V, 85 C, high

The last two crossings name no passives, so they keep the locked corners'
pairing. Every figure below comes from one run of ``make crossings``
(``SIM_JOBS=1``), which writes a scratch configuration that adds these
corners to signoff/gaincal.toml and runs ``signoff sim`` on each testbench
with no mismatch. The comp testbench therefore gives one nominal comparator,
and its offset is not judged against the sigma row. Figures outside their
limit are marked with an asterisk.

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
     - 56.56
     - 53.72
     - 53.34
     - 59.31
     - 57.85
   * - ota_pm, deg (ota)
     - 60 to 75
     - 68.98
     - 70.26
     - 72.16
     - 68.85
     - 70.70
   * - cmfb_pm, deg (ota)
     - at least 45
     - 79.20
     - 81.27
     - 82.85
     - 80.22
     - 78.61
   * - cmfb_pm_sample, deg (ota)
     - at least 45
     - 47.64
     - 60.52
     - 61.68
     - 58.80
     - 50.57
   * - ota_pm_cal, deg (ota)
     - at least 60
     - 55.40 *
     - 60.62
     - 62.21
     - 59.05 *
     - 60.73
   * - settle, ns (settle)
     - at most 55
     - 8.02
     - 9.96
     - 13.72
     - 7.92
     - 14.85
   * - startup, us (startup)
     - at most 10
     - 0.127
     - 0.133
     - 0.177
     - 0.092
     - 0.218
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
     - 0.0005
     - 0.0050
     - 0.0019
     - 0.0007
     - 0.0042
   * - cm_error, mV (chain)
     - at most 20
     - 11.31
     - 10.87
     - 9.60
     - 16.76
     - 7.97

review_flash also saw all four flash codes in order at every crossing. Every
block works at every crossing. The one miss is ota_pm_cal, the differential
loop with the next stage in calibration sampling, which is loaded by that
stage's Cf alone. It also misses at ss_cold, tt and ff_hot and stands in
signoff/pending. The smallest margins among the rows that are met are
cmfb_pm_sample at ss_cold_low_rc (2.6 degrees) and cm_error at
ff_cold_1v98_low_rc (3.2 mV).
