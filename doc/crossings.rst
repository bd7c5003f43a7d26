Crossings of the specification's ranges
=======================================

The locked corners pair slow nfets with slow pfets, high resistors and
capacitors at 1.62 V, and fast with fast and low ones at 1.98 V. Each
block's shortest testbench was also run once at the crossings below,
which cover the supply (1.62 to 1.98 V), temperature (-20 to 85 C),
process and passive ranges, the mixed-process corners sf and fs among
them.

- ss_cold_low_rc: slow, 1.62 V, -20 C, resistors and capacitors low
- ff_hot_1v62_low_rc: fast, 1.62 V, 85 C, resistors and capacitors low
- ff_hot_1v62_high_rc: fast, 1.62 V, 85 C, resistors and capacitors high
- ff_cold_1v98_low_rc: fast, 1.98 V, -20 C, resistors and capacitors low
- ss_hot_1v98_high_rc: slow, 1.98 V, 85 C, resistors and capacitors high
- sf_cold_1v62_low_rc: slow nfet, fast pfet, 1.62 V, -20 C, resistors and capacitors low
- sf_hot_1v62_low_rc: slow nfet, fast pfet, 1.62 V, 85 C, resistors and capacitors low
- sf_hot_1v62_high_rc: slow nfet, fast pfet, 1.62 V, 85 C, resistors and capacitors high
- sf_cold_1v98_low_rc: slow nfet, fast pfet, 1.98 V, -20 C, resistors and capacitors low
- sf_hot_1v98_low_rc: slow nfet, fast pfet, 1.98 V, 85 C, resistors and capacitors low
- fs_cold_1v62_low_rc: fast nfet, slow pfet, 1.62 V, -20 C, resistors and capacitors low
- fs_hot_1v62_low_rc: fast nfet, slow pfet, 1.62 V, 85 C, resistors and capacitors low
- fs_cold_1v98_low_rc: fast nfet, slow pfet, 1.98 V, -20 C, resistors and capacitors low
- fs_hot_1v98_low_rc: fast nfet, slow pfet, 1.98 V, 85 C, resistors and capacitors low

The mixed-process crossings take the passives that gave the larger
cm_error, low at every one, and sf at 85 C and 1.62 V is also run with
them high, where ota_pm is highest. Every figure below comes from one
run of ``make crossings`` on commit 556c63c, which writes a scratch
configuration that adds these corners to signoff/gaincal.toml and runs
``signoff sim`` on each testbench with no mismatch. The comp testbench
therefore gives one nominal comparator, whose offset is not judged
against the sigma row; doc/comp_corners.rst gives the mismatch runs at
the same corners. mdac_core is simulated as extracted from its layout in
every testbench, and the other blocks from their schematics.

.. list-table:: Loop figures (ota)
   :header-rows: 1

   * - Corner
     - ota_gain, dB (at least 50)
     - ota_pm, deg (60 to 75)
     - cmfb_pm, deg (at least 45)
     - cmfb_pm_sample, deg (at least 45)
     - ota_pm_cal, deg (at least 60)
     - ota_pm_pass, deg (at least 60)
   * - ss_cold_low_rc
     - 55.12
     - 71.69
     - 80.72
     - 55.51
     - 67.1
     - 62.2
   * - ff_hot_1v62_low_rc
     - 54.11
     - 74.25
     - 82.23
     - 65.36
     - 71.65
     - 67.57
   * - ff_hot_1v62_high_rc
     - 53.8
     - 74.51
     - 83.36
     - 65.9
     - 71.55
     - 67.14
   * - ff_cold_1v98_low_rc
     - 57.96
     - 73.72
     - 81.4
     - 64.45
     - 71.25
     - 67.11
   * - ss_hot_1v98_high_rc
     - 56.33
     - 73.85
     - 79.41
     - 56.39
     - 70.88
     - 66.47
   * - sf_cold_1v62_low_rc
     - 54.56
     - 73.13
     - 83.22
     - 66.69
     - 69.43
     - 65.31
   * - sf_hot_1v62_low_rc
     - 53.59
     - 74.26
     - 82.87
     - 66.51
     - 71.41
     - 67.37
   * - sf_hot_1v62_high_rc
     - 53.35
     - 74.68
     - 83.98
     - 66.92
     - 71.37
     - 67.01
   * - sf_cold_1v98_low_rc
     - 57.2
     - 72.82
     - 81.37
     - 65.01
     - 69.87
     - 66.01
   * - sf_hot_1v98_low_rc
     - 56.09
     - 73.94
     - 81.64
     - 64.95
     - 71.37
     - 67.42
   * - fs_cold_1v62_low_rc
     - 56.2
     - 72.94
     - 78.26
     - 53.5
     - 69.74
     - 65.22
   * - fs_hot_1v62_low_rc
     - 54.64
     - 73.57
     - 78.28
     - 54.96
     - 70.72
     - 66.46
   * - fs_cold_1v98_low_rc
     - 58.67
     - 73.39
     - 76.3
     - 51.91
     - 70.84
     - 66.63
   * - fs_hot_1v98_low_rc
     - 57.22
     - 73.6
     - 76.86
     - 53.38
     - 71.12
     - 66.98

.. list-table:: Other short testbenches
   :header-rows: 1

   * - Corner
     - settle, ns (at most 55)
     - startup, us (at most 10)
     - review_flash_errors (at most 0)
     - review_force_error, % (at most 0.1)
     - cm_error, mV (at most 20)
     - comparator offset, mV (comp, nominal)
     - comparator decision, ns (comp, nominal)
   * - ss_cold_low_rc
     - 15.06
     - 0.137
     - 0.0
     - 0.0018
     - 9.76
     - 4.86
     - 1.59
   * - ff_hot_1v62_low_rc
     - 24.02
     - 0.123
     - 0.0
     - 0.0014
     - 13.15
     - 5.30
     - 1.01
   * - ff_hot_1v62_high_rc
     - 26.81
     - 0.168
     - 0.0
     - 0.001
     - 10.87
     - 5.30
     - 0.93
   * - ff_cold_1v98_low_rc
     - 13.92
     - 0.108
     - 0.0
     - 0.0002
     - 8.83
     - 1.59
     - 0.64
   * - ss_hot_1v98_high_rc
     - 24.07
     - 0.233
     - 0.0
     - 0.0021
     - 5.82
     - 1.65
     - 0.91
   * - sf_cold_1v62_low_rc
     - 13.09
     - 0.088
     - 0.0
     - 0.0004
     - 12.01
     - 6.29
     - 1.37
   * - sf_hot_1v62_low_rc
     - 18.71
     - 0.128
     - 0.0
     - 0.0011
     - 11.46
     - 4.20
     - 1.11
   * - sf_hot_1v62_high_rc
     - 21.12
     - 0.173
     - 0.0
     - 0.0003
     - 9.93
     - 5.19
     - 1.12
   * - sf_cold_1v98_low_rc
     - 12.11
     - 0.078
     - 0.0
     - 0.0002
     - 13.61
     - 1.48
     - 0.74
   * - sf_hot_1v98_low_rc
     - 17.58
     - 0.123
     - 0.0
     - 0.0006
     - 11.78
     - 0.91
     - 0.75
   * - fs_cold_1v62_low_rc
     - 19.43
     - 0.137
     - 0.0
     - 0.0011
     - 17.99
     - 2.67
     - 1.25
   * - fs_hot_1v62_low_rc
     - 30.88
     - 0.128
     - 0.0
     - 0.0014
     - 8.86
     - 3.49
     - 1.21
   * - fs_cold_1v98_low_rc
     - 17.22
     - 0.188
     - 0.0
     - 0.0035
     - 17.06
     - 1.61
     - 0.80
   * - fs_hot_1v98_low_rc
     - 28.47
     - 0.182
     - 0.0
     - 0.0288
     - 7.91
     - 0.75
     - 0.80

The adc testbench, the whole converter with the engine, was run once at
the two crossings below on commit 556c63c, with mdac_core extracted.

.. list-table:: Whole converter (adc)
   :header-rows: 1

   * - Corner
     - convert, LSB (at most 0.5)
     - power, mW (judged at tt)
     - model_agree, LSB (at most 0.15)
     - model_codes, LSB (at most 0.5)
     - cal_cm_shift, mV (at most 10)
     - pass_error, mV (at most 5)
     - stage_fit_rms, mV (at most 0.5)
   * - sf_cold_1v62_low_rc
     - 0.2798
     - 1.8118
     - 0.0137
     - 0.25
     - 1.6109
     - 1.8309
     - 0.026669
   * - fs_cold_1v62_low_rc
     - 0.288
     - 1.8477
     - 0.0291
     - 0.25
     - 2.1841
     - 2.4257
     - 0.10504

Every row is met at every crossing. The rows nearest their limits,
relative to the limit, are:

- ota_pm at sf_hot_1v62_high_rc: 74.68, 0.32 from its limit
- ota_pm_pass at ss_cold_low_rc: 62.2, 2.2 from its limit
- ota_gain at sf_hot_1v62_high_rc: 53.35, 3.35 from its limit
- cm_error at fs_cold_1v62_low_rc: 17.99, 2.01 from its limit
- ota_pm_cal at ss_cold_low_rc: 67.1, 7.1 from its limit
