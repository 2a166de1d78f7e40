Crossings
=========

The sign-off corners pair the slow process with the cold end and the low supply, and the fast process with the hot end and the high supply. The crossings below pair them the other ways that the specification's ranges allow (1.71 to 1.89 V, 0 to 70 C), and set the resistors and capacitors against the transistors. Each block's shortest testbenches and the OTA's operating point were run once at each crossing, and sfdr at ss_hot_1v71, outside CI. Every figure on this page is an ngspice simulation of this circuit with the extracted layout of ota (capacitance only) and the schematics of the other cells, at the trim code that each testbench picks at 27 C.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_hot_1v71
     - ss
     - 1.71 V
     - 70 C
     - high
   * - ff_hot_1v71
     - ff
     - 1.71 V
     - 70 C
     - low
   * - ff_cold_1v89
     - ff
     - 1.89 V
     - 0 C
     - low
   * - ss_cold_rc_low
     - ss
     - 1.71 V
     - 0 C
     - low
   * - ff_hot_rc_high
     - ff
     - 1.89 V
     - 70 C
     - high

The testbenches are settle for the whole track-and-hold, ota_ac, ota_op and loop for the OTA and its boosters, trim and startup for the bias, switch for the input switch and clkgen for the clock generator, and sfdr at ss_hot_1v71, where the headroom is least. ota_op runs on the schematic of ota, because it reads the devices by their schematic names.

Running the crossings
---------------------

The corners are in ``crossings/comtrah_crossings.toml``. It includes the sign-off configuration, so its testbenches, cells and rows are those of sign-off, and it adds the five corners. It is kept outside ``signoff/`` because CI runs every configuration there. ``make crossings`` builds the netlists and the layout and then runs every testbench at every crossing with::

   signoff sim crossings/comtrah_crossings.toml BENCH --corner CROSSING --samples 0 -j 1 --out build/crossings/runs/CROSSING/BENCH

with ``--schematic`` added for ota_op.

Two runs go at a time, each ngspice on one thread. The output and exit status of each run are kept in ``build/crossings/logs/CROSSING/BENCH.log``, and ``build/crossings/table.md`` and ``figures.csv`` collect every printed figure, every row verdict and the message of any run that stopped. A run that stops with an error stays in the table with its message. One ``make crossings`` of the 41 runs took WALLTIME of wall time on 8 cores shared with other runs.

Note the following about these runs:

* ``--corner`` replaces each row's own corners, so the rows held at tt alone (settle_tt) are judged at the crossing as well. Only the rows that hold at every corner count here.
* ``--samples 0`` leaves out the rows with mismatch samples (bias_trim, bias_spread, bias_drift), so no trim figure is judged by signoff in these runs. The trim error below, without mismatch, is set against the 5 % of bias_trim.
* The startup rows set 0 C and 70 C, so startup runs at both ends whatever the crossing's temperature. trim picks its code at 27 C and reads the drift at 0 C and 70 C. For these two testbenches the crossing sets the process, the supply and the passives only.
* The rows settle_input_cm and sfdr_input_cm move the input common mode to vcm - 0.1 V and vcm + 0.1 V, so settle runs at those two as well as at vcm at every crossing, and sfdr at ss_hot_1v71.
* feedthrough and noise were not run at the crossings, sfdr only at ss_hot_1v71, and no mismatch samples were run.
* ota_op is a design run with no row. Its figures are set against the plan's 50 mV of Vds - Vdsat for every device and 150 mV from floor and ceiling for each booster output.

Results
-------

Every one of the 35 runs finished, and every figure met its row of the specification at every crossing. No block stopped working. The table gives the main figures, from ``make crossings``.

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 10 10 10 8

   * - Row or figure
     - Limit
     - ss_hot_1v71
     - ff_hot_1v71
     - ff_cold_1v89
     - ss_cold_rc_low
     - ff_hot_rc_high
     - Status
   * - settle, error 10 ns into hold (settle.error_mv)
     - 0.49 mV max
     - 0.092
     - 0.031
     - 0.027
     - 0.054
     - 0.020
     - met
   * - settle_input_cm at vcm - 0.1 V and vcm + 0.1 V
     - 0.49 mV max
     - 0.103, 0.079
     - 0.028, 0.033
     - 0.030, 0.026
     - 0.063, 0.039
     - 0.019, 0.021
     - met
   * - trim code picked at 27 C (settle.trim_code)
     -
     - 13
     - 2
     - 1
     - 1
     - 13
     - printed
   * - bench_trim, test-pin current at that code (settle.trim_reading_ua)
     - 19.3 to 20.7 uA
     - 20.39
     - 20.27
     - 19.64
     - 20.15
     - 19.91
     - met
   * - output common mode before the first step (settle.cm_error_mv), testbench check
     - 5 mV max
     - 0.26
     - 0.24
     - 2.03
     - 1.53
     - -0.76
     - within the check
   * - ota_gain (ota_ac.gain_db)
     - 70 dB min
     - 91.8
     - 83.0
     - 87.5
     - 86.6
     - 87.4
     - met
   * - loop_pm (loop.pm_deg)
     - 60 deg min
     - 84.4
     - 77.8
     - 80.8
     - 83.1
     - 81.0
     - met
   * - cm_pm (loop.cm_pm_deg)
     - 45 deg min
     - 97.7
     - 95.3
     - 93.6
     - 96.2
     - 94.4
     - met
   * - boost_n_low, boost_n_high
     - 1 min
     - 1.95, 3.20
     - 1.68, 3.72
     - 1.88, 3.79
     - 1.80, 3.75
     - 1.85, 3.54
     - met
   * - boost_p_low, boost_p_high
     - 1 min
     - 1.77, 3.53
     - 1.68, 3.74
     - 1.88, 3.78
     - 1.76, 3.84
     - 1.85, 3.55
     - met
   * - boost_n_cm_pm, boost_p_cm_pm
     - 45 deg min
     - 81.2, 79.2
     - 77.0, 79.3
     - 80.9, 79.9
     - 83.7, 80.5
     - 74.9, 78.8
     - met
   * - bias_trim without mismatch (trim.error_pct)
     - 5 % max
     - 1.81
     - 1.18
     - 1.97
     - 0.63
     - 0.62
     - met
   * - bias_spread before trim (trim.untrimmed_pct)
     -
     - -22.7
     - 35.8
     - 37.7
     - 41.4
     - -24.4
     - printed
   * - bias_drift 0 to 70 C (trim.drift_pct)
     -
     - 31.6
     - 32.1
     - 31.7
     - 32.2
     - 31.2
     - printed
   * - startup at 0 C and 70 C (startup.time_us)
     - 5 us max
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - met
   * - startup_off at 0 C and 70 C (startup.residual_pct)
     - 1 % max
     - 0.0017, 0.0017
     - 0.0036, 0.0061
     - 0.0981, 0.0950
     - 0.0018, 0.0018
     - 0.0925, 0.0908
     - met
   * - next_stage_phase, p2a falls before p2 (clkgen.p2a_lead_fall_ns)
     - 0.1 ns min
     - 0.276
     - 0.247
     - 0.175
     - 0.270
     - 0.192
     - met
   * - clk to p2 (clkgen.clk_to_p2_ns)
     -
     - 1.17
     - 0.94
     - 0.78
     - 1.18
     - 0.81
     - printed
   * - skew of a phase and its complement (clkgen.skew_ps)
     -
     - 16.7
     - 15.5
     - 17.9
     - 15.7
     - 13.1
     - printed
   * - S1 tracking HD3 and HD5 below the fundamental at vcm (switch)
     -
     - 110.4, 103.6
     - 102.6, 115.7
     - 109.0, 121.9
     - 101.2, 99.1
     - 98.3, 112.2
     - no row
   * - S1 tracking HD3 at vcm - 0.1 V and vcm + 0.1 V (switch)
     -
     - 116.7, 87.9
     - 97.6, 92.7
     - 92.3, 93.6
     - 85.5, 99.3
     - 110.6, 92.5
     - no row

The least margins are at ff_hot_1v71, the fast process at the hot end and the low supply, where ota_gain reads 83.0 dB, loop_pm 77.8 deg and both booster ratios about 1.68. settle reads its largest error, 0.092 mV, at ss_hot_1v71. trim picks code 1 at ff_cold_1v89 and ss_cold_rc_low, one code from the low end of the range, as it does at ff_hot in sign-off. The switch testbench has no row of the specification. Its HD3 lies 85 dB or more below the fundamental and its HD5 99 dB or more at every crossing and input common mode, above the 69 dB that the plan allocates to switch tracking.

An earlier ``make crossings`` on the first cut (LVT input switch, tail bias from vbt, vbcm replica in the bias cell, ota as its schematic) also met every row. Its least margins were at ff_hot_1v71 (ota_gain 79.8 dB, loop_pm 76.3 deg, boost_p_low 1.77), and at ss_hot_1v71 the output common mode before the first step was 3.7 mV from vcm, against 0.26 mV now.

Every figure
------------

Each table lists every figure that a testbench printed at each crossing, in the unit that its name ends with. Names with no unit are codes, ratios, or values in volts, amperes or seconds. The clkgen edge times count from the start of the run. The tables are typed out by ``python3 crossings/doc_tables.py build/crossings/figures.csv`` from the figures that ``make crossings`` collects.

settle
~~~~~~

.. csv-table::
   :header: "Figure", "ss_hot_1v71", "ff_hot_1v71", "ff_cold_1v89", "ss_cold_rc_low", "ff_hot_rc_high"

   "trim_code", 13, 2, 1, 1, 13
   "trim_reading_ua", 20.388, 20.268, 19.64, 20.152, 19.91
   "ibias_a", -2.4366e-05, -2.4309e-05, -1.7293e-05, -1.7694e-05, -2.3765e-05
   "common_v", 0.60609, 0.60628, 0.69793, 0.60729, 0.6953
   "commonn_v", 1.1061, 1.1062, 1.1979, 1.1072, 1.1953
   "vcm_v", 0.85583, 0.85602, 0.94589, 0.85573, 0.94604
   "ibias_ua", 24.366, 24.309, 17.293, 17.694, 23.765
   "cm_error_mv", 0.256, 0.2383, 2.0275, 1.5348, -0.76025
   "rise_error_mv", -0.090154, 0.030762, 0.027241, -0.050356, 0.020404
   "fall_error_mv", 0.092368, -0.026226, -0.022872, 0.05401, -0.016115
   "error_mv", 0.092368, 0.030762, 0.027241, 0.05401, 0.020404
   "trim_code (cm_offset=-0.1)", 13, 2, 1, 1, 13
   "trim_reading_ua (cm_offset=-0.1)", 20.388, 20.268, 19.64, 20.152, 19.91
   "ibias_a (cm_offset=-0.1)", -2.4366e-05, -2.4309e-05, -1.7293e-05, -1.7694e-05, -2.3765e-05
   "common_v (cm_offset=-0.1)", 0.60633, 0.60641, 0.69796, 0.60748, 0.69541
   "commonn_v (cm_offset=-0.1)", 1.1062, 1.1062, 1.1977, 1.1072, 1.1952
   "vcm_v (cm_offset=-0.1)", 0.85609, 0.85624, 0.94611, 0.85599, 0.94628
   "ibias_ua (cm_offset=-0.1)", 24.366, 24.309, 17.293, 17.694, 23.765
   "cm_error_mv (cm_offset=-0.1)", 0.15465, 0.0603, 1.7346, 1.3667, -0.9699
   "rise_error_mv (cm_offset=-0.1)", -0.09892, 0.02837, 0.029702, -0.059473, 0.018834
   "fall_error_mv (cm_offset=-0.1)", 0.10253, -0.023713, -0.025508, 0.062828, -0.013584
   "error_mv (cm_offset=-0.1)", 0.10253, 0.02837, 0.029702, 0.062828, 0.018834
   "trim_code (cm_offset=0.1)", 13, 2, 1, 1, 13
   "trim_reading_ua (cm_offset=0.1)", 20.388, 20.268, 19.64, 20.152, 19.91
   "ibias_a (cm_offset=0.1)", -2.4366e-05, -2.4309e-05, -1.7293e-05, -1.7694e-05, -2.3765e-05
   "common_v (cm_offset=0.1)", 0.60541, 0.60595, 0.69791, 0.60678, 0.6952
   "commonn_v (cm_offset=0.1)", 1.1056, 1.1061, 1.1981, 1.1069, 1.1953
   "vcm_v (cm_offset=0.1)", 0.85547, 0.85577, 0.94565, 0.8554, 0.94582
   "ibias_ua (cm_offset=0.1)", 24.366, 24.309, 17.293, 17.694, 23.765
   "cm_error_mv (cm_offset=0.1)", 0.0108, 0.25725, 2.3395, 1.4598, -0.56135
   "rise_error_mv (cm_offset=0.1)", -0.075888, 0.033243, 0.02611, -0.033431, 0.020827
   "fall_error_mv (cm_offset=0.1)", 0.078901, -0.027898, -0.021476, 0.038901, -0.016966
   "error_mv (cm_offset=0.1)", 0.078901, 0.033243, 0.02611, 0.038901, 0.020827

ota_ac
~~~~~~

.. csv-table::
   :header: "Figure", "ss_hot_1v71", "ff_hot_1v71", "ff_cold_1v89", "ss_cold_rc_low", "ff_hot_rc_high"

   "trim_code", 13, 2, 1, 1, 13
   "trim_reading_ua", 20.388, 20.268, 19.64, 20.152, 19.91
   "gain_db", 91.829, 82.984, 87.455, 86.565, 87.416
   "gain_sign", 1, 1, 1, 1, 1

loop
~~~~

.. csv-table::
   :header: "Figure", "ss_hot_1v71", "ff_hot_1v71", "ff_cold_1v89", "ss_cold_rc_low", "ff_hot_rc_high"

   "lf_gain_db", 86.245, 77.097, 81.213, 80.73, 82.12
   "pm_deg", 84.43, 77.779, 80.759, 83.066, 80.964
   "f_closed_mhz", 227.28, 223.56, 195.79, 212.08, 211.34
   "beta", 0.65258, 0.59088, 0.59579, 0.5975, 0.65114
   "ugf_mhz", 438.99, 420.25, 386.71, 422.4, 387.92
   "cm_pm_deg", 97.667, 95.335, 93.604, 96.243, 94.447
   "f_fold_mhz", 1415.4, 1401.4, 1393.5, 1433, 1385.8
   "boost_n_ugf_mhz", 442.57, 376.34, 367.74, 382.28, 390.94
   "boost_n_pm_deg", 49.782, 57.398, 56.382, 52.934, 55.355
   "boost_n_low", 1.9472, 1.6834, 1.8783, 1.8025, 1.8498
   "boost_n_high", 3.1981, 3.7237, 3.7895, 3.7487, 3.5449
   "boost_n_cm_pm_deg", 81.177, 77.041, 80.892, 83.727, 74.882
   "boost_p_ugf_mhz", 401.29, 374.92, 368.91, 373.27, 390.39
   "boost_p_pm_deg", 35.131, 36.165, 36.492, 37.956, 34.514
   "boost_p_low", 1.7656, 1.677, 1.8842, 1.76, 1.8472
   "boost_p_high", 3.5271, 3.7379, 3.7774, 3.8392, 3.5499
   "boost_p_cm_pm_deg", 79.24, 79.327, 79.887, 80.523, 78.818

trim
~~~~

.. csv-table::
   :header: "Figure", "ss_hot_1v71", "ff_hot_1v71", "ff_cold_1v89", "ss_cold_rc_low", "ff_hot_rc_high"

   "code", 13, 2, 1, 1, 13
   "ibias_test_ua", 20.386, 20.266, 19.638, 20.15, 19.908
   "error_pct", 1.811, 1.176, 1.965, 0.6315, 0.616
   "untrimmed_pct", -22.74, 35.81, 37.73, 41.37, -24.42
   "drift_pct", 31.57, 32.09, 31.72, 32.18, 31.21
   "step_pct", 6.456, 6.301, 6.494, 6.162, 6.44

startup
~~~~~~~

.. csv-table::
   :header: "Figure", "ss_hot_1v71", "ff_hot_1v71", "ff_cold_1v89", "ss_cold_rc_low", "ff_hot_rc_high"

   "trim_code (temp=0)", 13, 2, 1, 1, 13
   "trim_reading_ua (temp=0)", 20.388, 20.268, 19.64, 20.152, 19.91
   "final_a (temp=0)", 1.791e-05, 1.7778e-05, 1.7261e-05, 1.7669e-05, 1.7525e-05
   "residual_a (temp=0)", 3.0502e-10, 6.3643e-10, 1.6938e-08, 3.2081e-10, 1.6212e-08
   "reference_ua (temp=0)", 17.91, 17.778, 17.261, 17.669, 17.525
   "settled_s (temp=0)", 9.5438e-06, 9.4909e-06, 9.4492e-06, 9.5011e-06, 9.4802e-06
   "settled_at_us (temp=0)", 9.5438, 9.4909, 9.4492, 9.5011, 9.4802
   "time_us (temp=0)", 0, 0, 0, 0, 0
   "residual_pct (temp=0)", 0.0017031, 0.0035798, 0.098128, 0.0018156, 0.09251
   "trim_code (temp=70)", 13, 2, 1, 1, 13
   "trim_reading_ua (temp=70)", 20.388, 20.268, 19.64, 20.152, 19.91
   "final_a (temp=70)", 2.4339e-05, 2.4273e-05, 2.3481e-05, 2.4146e-05, 2.3729e-05
   "residual_a (temp=70)", 4.1875e-10, 1.489e-09, 2.2307e-08, 4.3564e-10, 2.1549e-08
   "reference_ua (temp=70)", 24.339, 24.273, 23.481, 24.146, 23.729
   "settled_s (temp=70)", 9.7177e-06, 9.6716e-06, 9.4651e-06, 9.6844e-06, 9.5038e-06
   "settled_at_us (temp=70)", 9.7177, 9.6716, 9.4651, 9.6844, 9.5038
   "time_us (temp=70)", 0, 0, 0, 0, 0
   "residual_pct (temp=70)", 0.0017205, 0.0061344, 0.095002, 0.0018041, 0.090812

switch
~~~~~~

.. csv-table::
   :header: "Figure", "ss_hot_1v71", "ff_hot_1v71", "ff_cold_1v89", "ss_cold_rc_low", "ff_hot_rc_high"

   "ron_vcm_ohm", 62.058, 51.301, 38.087, 48.896, 48.982
   "ron_hi_ohm", 71.863, 57.216, 42.883, 58.656, 53.829
   "ron_lo_ohm", 55.641, 47.398, 35.115, 42.582, 45.731
   "ron_ratio", 1.158, 1.1153, 1.1259, 1.1996, 1.099
   "ron_lo_ratio", 0.89661, 0.92393, 0.92199, 0.87087, 0.93364
   "hd3_suppression_db", 110.38, 102.57, 108.95, 101.25, 98.299
   "hd5_suppression_db", 103.6, 115.66, 121.87, 99.134, 112.2
   "hd3_low_suppression_db", 116.67, 97.631, 92.278, 85.479, 110.61
   "hd5_low_suppression_db", 101.63, 114.81, 116.48, 106.71, 114.35
   "hd3_high_suppression_db", 87.93, 92.728, 93.575, 99.339, 92.495
   "hd5_high_suppression_db", 109.59, 112.77, 114.19, 101.22, 110.73

clkgen
~~~~~~

.. csv-table::
   :header: "Figure", "ss_hot_1v71", "ff_hot_1v71", "ff_cold_1v89", "ss_cold_rc_low", "ff_hot_rc_high"

   "clk_fall", 5.0001e-08, 5.0001e-08, 5.0001e-08, 5.0001e-08, 5.0001e-08
   "clk_rise", 6.2501e-08, 6.2501e-08, 6.2501e-08, 6.2501e-08, 6.2501e-08
   "p1a_fall", 5.0357e-08, 5.0281e-08, 5.0243e-08, 5.0359e-08, 5.0251e-08
   "p1_fall", 5.0676e-08, 5.0532e-08, 5.0443e-08, 5.0664e-08, 5.0468e-08
   "p2_rise", 5.1174e-08, 5.0939e-08, 5.0781e-08, 5.1184e-08, 5.081e-08
   "p2a_rise", 5.1281e-08, 5.1006e-08, 5.0844e-08, 5.131e-08, 5.0868e-08
   "p2a_fall", 6.3101e-08, 6.2964e-08, 6.2903e-08, 6.3106e-08, 6.291e-08
   "p2_fall", 6.3377e-08, 6.3211e-08, 6.3078e-08, 6.3376e-08, 6.3102e-08
   "p1a_rise", 6.3895e-08, 6.3634e-08, 6.3412e-08, 6.3875e-08, 6.3457e-08
   "p1_rise", 6.4197e-08, 6.389e-08, 6.3626e-08, 6.4177e-08, 6.368e-08
   "p1ab_rise", 5.0347e-08, 5.028e-08, 5.0241e-08, 5.0343e-08, 5.025e-08
   "p1b_rise", 5.0669e-08, 5.0535e-08, 5.045e-08, 5.0661e-08, 5.047e-08
   "p2b_fall", 5.1191e-08, 5.0955e-08, 5.0782e-08, 5.1188e-08, 5.0819e-08
   "p2ab_fall", 5.1277e-08, 5.1002e-08, 5.0841e-08, 5.1306e-08, 5.0864e-08
   "p2ab_rise", 6.309e-08, 6.2963e-08, 6.2898e-08, 6.3091e-08, 6.2909e-08
   "p2b_rise", 6.3375e-08, 6.3219e-08, 6.308e-08, 6.3363e-08, 6.311e-08
   "p1ab_fall", 6.3885e-08, 6.3626e-08, 6.3404e-08, 6.3866e-08, 6.3449e-08
   "p1b_fall", 6.419e-08, 6.3877e-08, 6.3609e-08, 6.4163e-08, 6.3667e-08
   "idd", -0.0002063, -0.00023105, -0.0002419, -0.00019508, -0.00026332
   "clk_to_p1a_ns", 0.35546, 0.27981, 0.24137, 0.35743, 0.24948
   "p1a_to_p1_ns", 0.31953, 0.25132, 0.2005, 0.30542, 0.21752
   "p1_to_p2_ns", 0.49794, 0.4069, 0.33806, 0.51975, 0.3416
   "p2_to_p1a_ns", 0.51752, 0.42352, 0.33388, 0.4988, 0.35525
   "clk_to_p2_ns", 1.1729, 0.93803, 0.77993, 1.1826, 0.8086
   "p2a_lag_rise_ns", 0.10705, 0.06696, 0.06337, 0.12585, 0.05805
   "p2a_lead_fall_ns", 0.27648, 0.24686, 0.17536, 0.27008, 0.19232
   "p1_after_p1a_rise_ns", 0.30225, 0.25591, 0.21464, 0.30201, 0.22308
   "skew_ps", 16.69, 15.51, 17.87, 15.69, 13.07
   "idd_ua", 206.3, 231.05, 241.9, 195.08, 263.32

feedthrough
-----------

The feedthrough row (-65 dB max) rests on an estimate of 5 fF between the input and node s of each S1, which is the parameter s1_coupling of the top (``spice/comtrah.spice``). The feedthrough testbench was run at the three sign-off corners with the estimate (``signoff run signoff/comtrah.toml``) and with three times the estimate (``signoff sim signoff/comtrah.toml feedthrough --corner CORNER --samples 0 --at s1_coupling=15f``), with ota extracted in both. The feedthrough testbench was not run at the crossings.

.. list-table::
   :header-rows: 1

   * - Corner
     - ft_db at 5 fF
     - ft_db at 15 fF
     - Coupling at -65 dB (estimate)
   * - tt
     - -76.31 dB
     - -66.70 dB
     - 18 fF
   * - ss_cold
     - -77.64 dB
     - -68.07 dB
     - 21 fF
   * - ff_hot
     - -75.65 dB
     - -65.97 dB
     - 17 fF

The figure rises by 9.57 to 9.68 dB at every corner when the coupling triples, close to 20 log10(3) = 9.54 dB, so the held output's tone is nearly proportional to s1_coupling. The coupling at which the row would be reached is an estimate from the straight line through the two points in amplitude, and it was not simulated. By that estimate the row holds at the three corners for up to about 17 fF on each S1, or about 3.4 times the present estimate, with ff_hot the corner that sets it. The first cut, with the LVT input switch and ota as its schematic, read -77.50, -78.78 and -76.80 dB at 5 fF and -67.96, -69.24 and -67.25 dB at 15 fF.
