Crossings
=========

The sign-off corners pair the slow process with the cold end and the low supply, and the fast process with the hot end and the high supply. The crossings below pair them the other ways that the specification's ranges allow (1.71 to 1.89 V, 0 to 70 C), and set the resistors and capacitors against the transistors. Each block's shortest testbenches were run once at each crossing, outside CI. Every figure on this page is a schematic simulation of this circuit in ngspice, with no layout extracted, at the trim code that each testbench picks at 27 C.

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

The testbenches are settle for the whole track-and-hold, ota_ac and loop for the OTA and its boosters, trim and startup for the bias, switch for the input switch and clkgen for the clock generator.

Running the crossings
---------------------

The corners are in ``crossings/comtrah_crossings.toml``. It includes the sign-off configuration, so its testbenches, cells and rows are those of sign-off, and it adds the five corners. It is kept outside ``signoff/`` because CI runs every configuration there. ``make crossings`` builds the netlists and then runs every testbench at every crossing with::

   signoff sim crossings/comtrah_crossings.toml BENCH --corner CROSSING --samples 0 -j 1 --out build/crossings/runs/CROSSING/BENCH

Two runs go at a time, each ngspice on one thread. The output and exit status of each run are kept in ``build/crossings/logs/CROSSING/BENCH.log``, and ``build/crossings/table.md`` and ``figures.csv`` collect every printed figure, every row verdict and the message of any run that stopped. A run that stops with an error stays in the table with its message. One ``make crossings`` of the 35 runs takes 6 to 7 minutes of CPU. Two runs on the 8 shared cores took 356 s and 423 s of CPU (user and system), and 173 s and 206 s of wall time, with the same figures.

Note the following about these runs:

* ``--corner`` replaces each row's own corners, so the rows held at tt alone (settle_tt) are judged at the crossing as well. Only the rows that hold at every corner count here.
* ``--samples 0`` leaves out the rows with mismatch samples (bias_trim, bias_spread, bias_drift), so no trim figure is judged by signoff in these runs. The trim error below, without mismatch, is set against the 5 % of bias_trim.
* The startup rows set 0 C and 70 C, so startup runs at both ends whatever the crossing's temperature. trim picks its code at 27 C and reads the drift at 0 C and 70 C. For these two testbenches the crossing sets the process, the supply and the passives only.
* sfdr, feedthrough, noise and ota_op were not run at the crossings, and neither were the mismatch samples or the input common mode at vcm + 0.1 V.

Results
-------

Every one of the 35 runs finished, and every figure met its row of the specification at every crossing. No block stopped working. The table gives the main figures, from ``make crossings`` on the schematic.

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
     - 0.0752
     - 0.0061
     - 0.0028
     - 0.0246
     - 0.0034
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
     - 3.68
     - -1.59
     - 0.25
     - 1.90
     - -1.48
     - within the check
   * - ota_gain (ota_ac.gain_db)
     - 70 dB min
     - 87.5
     - 79.8
     - 86.0
     - 83.9
     - 85.6
     - met
   * - loop_pm (loop.pm_deg)
     - 60 deg min
     - 85.3
     - 76.3
     - 79.6
     - 82.3
     - 80.8
     - met
   * - cm_pm (loop.cm_pm_deg)
     - 45 deg min
     - 106.7
     - 103.2
     - 100.5
     - 105.3
     - 101.0
     - met
   * - boost_n_low, boost_n_high
     - 1 min
     - 2.85, 3.39
     - 2.60, 3.68
     - 2.86, 3.61
     - 2.80, 3.40
     - 2.88, 3.58
     - met
   * - boost_p_low, boost_p_high
     - 1 min
     - 2.00, 4.83
     - 1.77, 5.40
     - 1.97, 5.25
     - 1.84, 5.19
     - 2.06, 5.00
     - met
   * - boost_n_cm_pm, boost_p_cm_pm
     - 45 deg min
     - 85.5, 87.6
     - 85.4, 88.8
     - 89.7, 87.7
     - 87.0, 88.1
     - 82.9, 87.7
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
     - 0.0056, 0.0082
     - 0.0009, 0.0011
     - 0.0228, 0.0163
     - 0.0003, 0.0002
     - 0.2342, 0.2673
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
     - 20.4
     - 18.9
     - 13.8
     - printed
   * - S1 tracking HD3 and HD5 below the fundamental (switch)
     -
     - 93.2, 76.2
     - 78.8, 86.1
     - 80.1, 94.7
     - 85.7, 71.2
     - 77.7, 106.1
     - no row
   * - S1 Ron at vcm + 0.25 V over Ron at vcm (switch.ron_ratio)
     -
     - 1.44
     - 1.53
     - 1.70
     - 1.41
     - 1.53
     - no row

The least margins are at ff_hot_1v71, the fast process at the hot end and the low supply. There ota_gain reads 79.8 dB (82.7 dB at ff_hot), loop_pm 76.3 deg and boost_p_low 1.77. settle reads its largest error, 0.075 mV, at ss_hot_1v71, where the output common mode before the first step is 3.7 mV from vcm, the closest of any run to the 5 mV at which the testbench stops. trim picks code 1 at ff_cold_1v89 and ss_cold_rc_low, one code from the low end of the range, as it does at ff_hot in sign-off. The switch testbench has no row of the specification. Its HD3 lies 77.7 dB or more below the fundamental and its HD5 71.2 dB or more, both above the 69 dB that the plan allocates to switch tracking.

Every figure
------------

Each table lists every figure that a testbench printed at each crossing, in the unit that its name ends with. Names with no unit are codes, ratios, or values in volts, amperes or seconds. The clkgen edge times count from the start of the run. The same figures are in ``build/crossings/figures.csv`` after ``make crossings``.

settle
~~~~~~

.. csv-table::
   :header: "Figure", "ss_hot_1v71", "ff_hot_1v71", "ff_cold_1v89", "ss_cold_rc_low", "ff_hot_rc_high"

   "trim_code", 13, 2, 1, 1, 13
   "trim_reading_ua", 20.388, 20.268, 19.64, 20.152, 19.91
   "ibias_a", -2.4366e-05, -2.4309e-05, -1.7293e-05, -1.7694e-05, -2.3765e-05
   "common_v", 0.60996, 0.60427, 0.69585, 0.60765, 0.69437
   "commonn_v", 1.1099, 1.1042, 1.1959, 1.1076, 1.1944
   "vcm_v", 0.85625, 0.85583, 0.9456, 0.85571, 0.94585
   "ibias_ua", 24.366, 24.309, 17.293, 17.694, 23.765
   "cm_error_mv", 3.6776, -1.5855, 0.24515, 1.9018, -1.4827
   "rise_error_mv", -0.0752, -0.0048488, 0.0028361, -0.024627, -0.0033606
   "fall_error_mv", 0.074924, 0.006059, -0.0027758, 0.024377, 0.0033149
   "error_mv", 0.0752, 0.006059, 0.0028361, 0.024627, 0.0033606

ota_ac
~~~~~~

.. csv-table::
   :header: "Figure", "ss_hot_1v71", "ff_hot_1v71", "ff_cold_1v89", "ss_cold_rc_low", "ff_hot_rc_high"

   "trim_code", 13, 2, 1, 1, 13
   "trim_reading_ua", 20.388, 20.268, 19.64, 20.152, 19.91
   "gain_db", 87.485, 79.797, 86.033, 83.939, 85.554
   "gain_sign", 1, 1, 1, 1, 1

loop
~~~~

.. csv-table::
   :header: "Figure", "ss_hot_1v71", "ff_hot_1v71", "ff_cold_1v89", "ss_cold_rc_low", "ff_hot_rc_high"

   "lf_gain_db", 83.579, 75.308, 81.008, 79.557, 81.326
   "pm_deg", 85.259, 76.339, 79.554, 82.255, 80.82
   "f_closed_mhz", 252.49, 254.15, 237.35, 253.27, 238.09
   "beta", 0.73617, 0.67776, 0.68365, 0.68813, 0.73309
   "ugf_mhz", 383.72, 388.28, 363.28, 402.92, 340.23
   "cm_pm_deg", 106.7, 103.17, 100.53, 105.34, 100.97
   "f_fold_mhz", 2441.2, 2429.9, 2454.4, 2417.2, 2456.6
   "boost_n_ugf_mhz", 719.32, 660.58, 679.33, 709.91, 685.65
   "boost_n_pm_deg", 70.555, 71.644, 70.269, 67.516, 70.6
   "boost_n_low", 2.8488, 2.5991, 2.8621, 2.803, 2.8798
   "boost_n_high", 3.3937, 3.6784, 3.613, 3.405, 3.5829
   "boost_n_cm_pm_deg", 85.511, 85.385, 89.65, 87.05, 82.906
   "boost_p_ugf_mhz", 504.96, 449.77, 467.22, 466.19, 491.37
   "boost_p_pm_deg", 51.23, 52.423, 54.001, 54.423, 51.489
   "boost_p_low", 1.9999, 1.7697, 1.9685, 1.8407, 2.0638
   "boost_p_high", 4.8344, 5.4024, 5.2533, 5.1851, 4.9995
   "boost_p_cm_pm_deg", 87.615, 88.847, 87.654, 88.057, 87.69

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

   "final_a (0 C)", 1.3712e-05, 2.3686e-05, 2.4017e-05, 2.4627e-05, 1.3454e-05
   "residual_a (0 C)", 7.6348e-10, 2.2328e-10, 5.4809e-09, 7.7127e-11, 3.1513e-08
   "settled_s (0 C)", 9.5593e-06, 9.5808e-06, 9.4795e-06, 9.6127e-06, 9.5383e-06
   "reference_ua (0 C)", 13.712, 23.686, 24.017, 24.627, 13.454
   "settled_at_us (0 C)", 9.5593, 9.5808, 9.4795, 9.6127, 9.5383
   "time_us (0 C)", 0, 0, 0, 0, 0
   "residual_pct (0 C)", 0.0055678, 0.00094265, 0.022821, 0.00031317, 0.23423
   "final_a (70 C)", 1.8263e-05, 3.2784e-05, 3.3362e-05, 3.4096e-05, 1.7816e-05
   "residual_a (70 C)", 1.4897e-09, 3.7545e-10, 5.446e-09, 5.6664e-11, 4.7631e-08
   "settled_s (70 C)", 9.6515e-06, 9.9071e-06, 9.6403e-06, 9.9469e-06, 9.5245e-06
   "reference_ua (70 C)", 18.263, 32.784, 33.362, 34.096, 17.816
   "settled_at_us (70 C)", 9.6515, 9.9071, 9.6403, 9.9469, 9.5245
   "time_us (70 C)", 0, 0, 0, 0, 0
   "residual_pct (70 C)", 0.0081571, 0.0011452, 0.016324, 0.00016619, 0.26735

switch
~~~~~~

.. csv-table::
   :header: "Figure", "ss_hot_1v71", "ff_hot_1v71", "ff_cold_1v89", "ss_cold_rc_low", "ff_hot_rc_high"

   "ron_vcm_ohm", 66.416, 45.727, 31.277, 68.039, 35.975
   "ron_hi_ohm", 95.807, 69.996, 53.312, 95.728, 55.031
   "ron_lo_ohm", 41.074, 32.023, 22.824, 33.307, 27.792
   "ron_ratio", 1.4425, 1.5307, 1.7045, 1.407, 1.5297
   "ron_lo_ratio", 0.61843, 0.70031, 0.72974, 0.48952, 0.77252
   "hd3_suppression_db", 93.167, 78.834, 80.102, 85.704, 77.745
   "hd5_suppression_db", 76.211, 86.109, 94.68, 71.232, 106.14

clkgen
~~~~~~

.. csv-table::
   :header: "Figure", "ss_hot_1v71", "ff_hot_1v71", "ff_cold_1v89", "ss_cold_rc_low", "ff_hot_rc_high"

   "clk_fall", 5.0001e-08, 5.0001e-08, 5.0001e-08, 5.0001e-08, 5.0001e-08
   "clk_rise", 6.2501e-08, 6.2501e-08, 6.2501e-08, 6.2501e-08, 6.2501e-08
   "p1a_fall", 5.0357e-08, 5.0281e-08, 5.0243e-08, 5.0359e-08, 5.0251e-08
   "p1_fall", 5.0694e-08, 5.0549e-08, 5.0455e-08, 5.0678e-08, 5.0485e-08
   "p2_rise", 5.1174e-08, 5.0939e-08, 5.0781e-08, 5.1184e-08, 5.081e-08
   "p2a_rise", 5.1281e-08, 5.1006e-08, 5.0844e-08, 5.131e-08, 5.0868e-08
   "p2a_fall", 6.3101e-08, 6.2964e-08, 6.2903e-08, 6.3106e-08, 6.291e-08
   "p2_fall", 6.3377e-08, 6.3211e-08, 6.3078e-08, 6.3376e-08, 6.3102e-08
   "p1a_rise", 6.3895e-08, 6.3634e-08, 6.3412e-08, 6.3875e-08, 6.3457e-08
   "p1_rise", 6.4209e-08, 6.3899e-08, 6.3635e-08, 6.4191e-08, 6.3688e-08
   "p1ab_rise", 5.0347e-08, 5.028e-08, 5.0241e-08, 5.0343e-08, 5.025e-08
   "p1b_rise", 5.0686e-08, 5.0554e-08, 5.0464e-08, 5.0674e-08, 5.0487e-08
   "p2b_fall", 5.1191e-08, 5.0955e-08, 5.0782e-08, 5.1188e-08, 5.0819e-08
   "p2ab_fall", 5.1277e-08, 5.1002e-08, 5.0841e-08, 5.1306e-08, 5.0864e-08
   "p2ab_rise", 6.309e-08, 6.2963e-08, 6.2898e-08, 6.3091e-08, 6.2909e-08
   "p2b_rise", 6.3375e-08, 6.3219e-08, 6.308e-08, 6.3363e-08, 6.311e-08
   "p1ab_fall", 6.3885e-08, 6.3626e-08, 6.3404e-08, 6.3866e-08, 6.3449e-08
   "p1b_fall", 6.42e-08, 6.3885e-08, 6.3615e-08, 6.4172e-08, 6.3675e-08
   "idd", -0.00022567, -0.00025383, -0.00026592, -0.0002126, -0.0002893
   "clk_to_p1a_ns", 0.35546, 0.27981, 0.24137, 0.35743, 0.24948
   "p1a_to_p1_ns", 0.33757, 0.26811, 0.21235, 0.31972, 0.23412
   "p1_to_p2_ns", 0.4799, 0.39011, 0.32622, 0.50545, 0.32502
   "p2_to_p1a_ns", 0.51752, 0.42352, 0.33388, 0.4988, 0.35525
   "clk_to_p2_ns", 1.1729, 0.93803, 0.77994, 1.1826, 0.80862
   "p2a_lag_rise_ns", 0.10705, 0.06695, 0.06337, 0.12585, 0.058
   "p2a_lead_fall_ns", 0.27648, 0.24686, 0.17536, 0.27008, 0.19232
   "p1_after_p1a_rise_ns", 0.31436, 0.26476, 0.22348, 0.31632, 0.23112
   "skew_ps", 16.69, 15.51, 20.4, 18.86, 13.81
   "idd_ua", 225.67, 253.83, 265.92, 212.6, 289.3

feedthrough
-----------

The feedthrough row (-65 dB max) rests on an estimate of 5 fF between the input and node s of each S1, which is the parameter s1_coupling of the top (``spice/comtrah.spice``). The feedthrough testbench was run at the three sign-off corners with the estimate and with three times the estimate, by::

   signoff sim signoff/comtrah.toml feedthrough --corner CORNER -j 1 --out build/feedthrough/RUN
   signoff sim signoff/comtrah.toml feedthrough --corner CORNER --at s1_coupling=15f -j 1 --out build/feedthrough/RUN

Each figure is a schematic simulation of this circuit. The feedthrough testbench was not run at the crossings.

.. list-table::
   :header-rows: 1

   * - Corner
     - ft_db at 5 fF
     - ft_db at 15 fF
     - Coupling at -65 dB (estimate)
   * - tt
     - -77.50 dB
     - -67.96 dB
     - 21 fF
   * - ss_cold
     - -78.78 dB
     - -69.24 dB
     - 24 fF
   * - ff_hot
     - -76.80 dB
     - -67.25 dB
     - 19 fF

The figure rises by 9.54 dB at every corner when the coupling triples, which is 20 log10(3), so the held output's tone is proportional to s1_coupling and no other path adds to it measurably. The coupling at which the row would be reached is an estimate from the straight line through the two points in amplitude, and it was not simulated. By that estimate the row holds at the three corners for up to about 19 fF on each S1, or about 3.9 times the present estimate, with ff_hot the corner that sets it.
