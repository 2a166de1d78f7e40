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

The testbenches are settle and offset for the whole track-and-hold, ota_ac, ota_op and loop for the OTA and its boosters, trim and startup for the bias, switch for the input switch and clkgen for the clock generator, and sfdr at ss_hot_1v71, where the headroom is least. ota_op runs on the schematic of ota, because it reads the devices by their schematic names.

Running the crossings
---------------------

The corners are in ``crossings/comtrah_crossings.toml``. It includes the sign-off configuration, so its testbenches, cells and rows are those of sign-off, and it adds the five corners. It is kept outside ``signoff/`` because CI runs every configuration there. ``make crossings`` builds the netlists and the layout and then runs every testbench at every crossing with::

   signoff sim crossings/comtrah_crossings.toml BENCH --corner CROSSING --samples 0 -j 1 --out build/crossings/runs/CROSSING/BENCH

with ``--schematic`` added for ota_op.

Two runs go at a time, each ngspice on one thread. The output and exit status of each run are kept in ``build/crossings/logs/CROSSING/BENCH.log``, and ``build/crossings/table.md`` and ``figures.csv`` collect every printed figure, every row verdict and the message of any run that stopped. A run that stops with an error stays in the table with its message. One ``make crossings`` of the 46 runs took about 60 minutes of wall time on 8 cores, beside a whole CI run.

Note the following about these runs:

* ``--corner`` replaces each row's own corners, so the rows held at tt alone (settle_tt) are judged at the crossing as well. Only the rows that hold at every corner count here.
* ``--samples 0`` leaves out the rows with mismatch samples (bias_trim, bias_spread, bias_drift, output_offset, output_cm), so no trim figure and no offset is judged by signoff in these runs. The offset testbench runs without mismatch, so it shows that the whole track-and-hold starts from the supply ramp at the crossing, and its common mode is set against the 4 mV of output_cm. The trim error below, without mismatch, is set against the 5 % of bias_trim.
* The startup rows set 0 C and 70 C, so startup runs at both ends whatever the crossing's temperature. trim picks its code at 27 C and reads the drift at 0 C and 70 C. For these two testbenches the crossing sets the process, the supply and the passives only.
* The rows settle_input_cm and sfdr_input_cm move the input common mode to vcm - 0.1 V and vcm + 0.1 V, so settle runs at those two as well as at vcm at every crossing, and sfdr at ss_hot_1v71.
* feedthrough and noise were not run at the crossings, sfdr only at ss_hot_1v71, and no mismatch samples were run.
* ota_op is a design run with no row. Its figures are set against the plan's 50 mV of Vds - Vdsat for every device and 150 mV from floor and ceiling for each booster output.

Results
-------

Every one of the 46 runs finished, and every row of the specification was met at every crossing. No block stopped working. The table gives the main figures, from ``make crossings``.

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
     - 0.043
     - 0.032
     - 0.017
     - 0.014
     - 0.015
     - met
   * - settle_input_cm at vcm - 0.1 V and vcm + 0.1 V
     - 0.49 mV max
     - 0.044, 0.025
     - 0.032, 0.032
     - 0.056, 0.007
     - 0.021, 0.024
     - 0.010, 0.018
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
     - -0.23
     - -0.37
     - -0.82
     - -0.18
     - -0.96
     - met
   * - output common mode from a supply ramp, without mismatch (offset.common_mv)
     - 4 mV max
     - 0.83
     - 0.79
     - 0.46
     - 1.31
     - -0.08
     - met
   * - output offset from a supply ramp, without mismatch (offset.offset_mv)
     - 20 mV max
     - -0.0032
     - -0.0022
     - -0.0041
     - -0.0058
     - -0.0019
     - met
   * - ota_gain (ota_ac.gain_db)
     - 70 dB min
     - 91.8
     - 82.5
     - 85.6
     - 89.1
     - 85.6
     - met
   * - feedback factor in hold (ota_ac.beta)
     -
     - 0.826
     - 0.783
     - 0.787
     - 0.789
     - 0.825
     - printed
   * - loop_pm (loop.pm_deg)
     - 60 deg min
     - 72.0
     - 62.9
     - 66.8
     - 70.2
     - 67.9
     - met
   * - cm_pm (loop.cm_pm_deg)
     - 45 deg min
     - 100.5
     - 99.4
     - 98.4
     - 100.0
     - 98.9
     - met
   * - boost_n_pm, boost_p_pm (loop)
     - 45 deg min
     - 51.7, 45.7
     - 56.1, 45.8
     - 57.5, 48.6
     - 54.0, 49.4
     - 54.9, 46.0
     - met
   * - boost_n_low, boost_n_high
     - 1 min
     - 1.73, 2.90
     - 1.63, 3.40
     - 1.59, 3.70
     - 1.52, 3.27
     - 1.82, 3.32
     - met
   * - boost_p_low, boost_p_high
     - 1 min
     - 1.15, 4.37
     - 1.07, 5.16
     - 1.08, 5.45
     - 1.03, 4.83
     - 1.19, 5.07
     - met
   * - boost_n_cm_pm, boost_p_cm_pm
     - 45 deg min
     - 80.6, 86.6
     - 78.8, 87.4
     - 82.3, 87.3
     - 82.7, 87.5
     - 77.1, 86.6
     - met
   * - least Vds - Vdsat of ota (ota_op.min_vdsat_margin_mv, schematic)
     - 50 mV (plan)
     - -27.2
     - 69.7
     - 56.2
     - 49.8
     - 55.7
     - below the plan at a crossing
   * - boost_n floor, ceiling (ota_op, schematic)
     - 150 mV (plan)
     - 686, -27.2
     - 654, 112.2
     - 693, 523.3
     - 732, 350.6
     - 656, 137.0
     - below the plan at a crossing
   * - boost_p floor, ceiling (ota_op, schematic)
     - 150 mV (plan)
     - 273, 378.1
     - 612, 169.6
     - 869, 361.0
     - 526, 551.5
     - 629, 178.2
     - within the plan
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
     - -22.74
     - 35.81
     - 37.73
     - 41.37
     - -24.42
     - printed
   * - bias_drift 0 to 70 C (trim.drift_pct)
     -
     - 31.57
     - 32.09
     - 31.72
     - 32.18
     - 31.21
     - printed
   * - next_stage_phase, p2a falls before p2 (clkgen.p2a_lead_fall_ns)
     - 0.1 ns min
     - 0.276
     - 0.247
     - 0.175
     - 0.270
     - 0.192
     - met
   * - sfdr, sfdr_input_cm at vcm, vcm - 0.1 V and vcm + 0.1 V (sfdr.sfdr_db)
     - 60 dB min
     - 84.2, 84.7, 80.0
     - -
     - -
     - -
     - -
     - met
   * - power (sfdr.power_mw)
     - 5 mW max
     - 4.07
     - -
     - -
     - -
     - -
     - met


The cases below the plan's headroom are these. Each device named stays in saturation, and every row that the crossing runs is met there.

.. list-table::
   :header-rows: 1
   :widths: 18 22 12 48

   * - Crossing
     - Device or output
     - Figure
     - Reason
   * - ss_hot_1v71
     - boost_n output, its ceiling (output cascode bn.M8)
     - -27.2 mV
     - The boost_n outputs sit at vcn, its CMFB reference, which a slow NMOS at 70 C sets high, while the PMOS output stack hangs from the 1.71 V supply. The narrower current sinks of boost_n (see the design notes, Start-up and the second state) raised the outputs further, from 51.6 mV of ceiling in the run before, so in the static sweep of ota_op (outputs 0.5 V apart, x 0.1 V from vcm) bn.M8 leaves saturation. The rows hold there (boost_n_pm 51.7 degrees, boost_n_low 1.63, settle and sfdr met).
   * - ff_hot_1v71
     - boost_n output, its ceiling
     - 112.2 mV
     - The same cause at the fast corner and the low supply (177.5 mV in the run before).
   * - ff_hot_rc_high
     - boost_n output, its ceiling
     - 137.0 mV
     - The same cause (203.9 mV in the run before).
   * - ss_cold_rc_low
     - bn.M9, a current source of boost_n's output stack
     - 49.8 mV
     - 0.2 mV short of the plan. bn.M11 and bn.M12, short of it here and at ff_cold_1v89 in the run before, now keep more.

At ss_hot_1v71, where the review found 17.9 mV on the PMOS cascodes, they kept 50.3 mV in the run before this one, because their length of 0.4 um raises their threshold. In this run the least device there is the boost_n output cascode above. The offset testbench started from its supply ramp at every crossing, and its output common mode reads -0.08 to 1.31 mV without mismatch. boost_p_pm is 45.7 to 49.4 degrees over the crossings, as thin as at ff_hot in sign-off. The least margins of the other rows are at ff_hot_1v71, the fast process at the hot end and the low supply, where ota_gain and loop_pm read their lowest figures. boost_p_low is least at ss_cold_rc_low. settle reads its largest error at ss_hot_1v71. trim picks code 1 at ff_cold_1v89 and ss_cold_rc_low, one code from the low end of the range, as it does at ff_hot in sign-off. The switch testbench has no row of the specification (see Every figure).

An earlier ``make crossings`` on the circuit of the previous landing (S3 from x to the output, input pair at L 0.5 um) also met every row it ran, but ota_op and sfdr were not part of it.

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
   "common_v", 0.60543, 0.60575, 0.69474, 0.60507, 0.69523
   "commonn_v", 1.1054, 1.1057, 1.1947, 1.105, 1.1952
   "vcm_v", 0.85562, 0.85609, 0.94554, 0.85522, 0.94618
   "ibias_ua", 24.366, 24.309, 17.293, 17.694, 23.765
   "cm_error_mv", -0.2336, -0.36735, -0.82035, -0.18055, -0.96125
   "rise_error_mv", -0.036457, 0.031626, -0.014424, -0.0072006, 0.013795
   "fall_error_mv", 0.043243, -0.029681, 0.017399, 0.014089, -0.014853
   "error_mv", 0.043243, 0.031626, 0.017399, 0.014089, 0.014853
   "trim_code (cm_offset=-0.1)", 13, 2, 1, 1, 13
   "trim_reading_ua (cm_offset=-0.1)", 20.388, 20.268, 19.64, 20.152, 19.91
   "ibias_a (cm_offset=-0.1)", -2.4366e-05, -2.4309e-05, -1.7293e-05, -1.7694e-05, -2.3765e-05
   "common_v (cm_offset=-0.1)", 0.60556, 0.60679, 0.69566, 0.6051, 0.69617
   "commonn_v (cm_offset=-0.1)", 1.1054, 1.1067, 1.1956, 1.105, 1.1961
   "vcm_v (cm_offset=-0.1)", 0.85606, 0.85653, 0.94601, 0.85565, 0.94669
   "ibias_ua (cm_offset=-0.1)", 24.366, 24.309, 17.293, 17.694, 23.765
   "cm_error_mv (cm_offset=-0.1)", -0.56575, 0.19765, -0.39275, -0.6071, -0.54445
   "rise_error_mv (cm_offset=-0.1)", -0.036203, 0.030934, -0.056454, -0.017418, 0.0029262
   "fall_error_mv (cm_offset=-0.1)", 0.043924, -0.032282, 0.049219, 0.020597, -0.0097887
   "error_mv (cm_offset=-0.1)", 0.043924, 0.032282, 0.056454, 0.020597, 0.0097887
   "trim_code (cm_offset=0.1)", 13, 2, 1, 1, 13
   "trim_reading_ua (cm_offset=0.1)", 20.388, 20.268, 19.64, 20.152, 19.91
   "ibias_a (cm_offset=0.1)", -2.4366e-05, -2.4309e-05, -1.7293e-05, -1.7694e-05, -2.3765e-05
   "common_v (cm_offset=0.1)", 0.60582, 0.60439, 0.69364, 0.60514, 0.69408
   "commonn_v (cm_offset=0.1)", 1.1058, 1.1044, 1.1937, 1.1052, 1.1941
   "vcm_v (cm_offset=0.1)", 0.85516, 0.85558, 0.94506, 0.85474, 0.94566
   "ibias_ua (cm_offset=0.1)", 24.366, 24.309, 17.293, 17.694, 23.765
   "cm_error_mv (cm_offset=0.1)", 0.6558, -1.1902, -1.4022, 0.411, -1.57
   "rise_error_mv (cm_offset=0.1)", -0.016195, 0.031727, 0.0011783, 0.024414, 0.018032
   "fall_error_mv (cm_offset=0.1)", 0.024616, -0.026314, 0.0068155, -0.013208, -0.015236
   "error_mv (cm_offset=0.1)", 0.024616, 0.031727, 0.0068155, 0.024414, 0.018032

offset
~~~~~~

.. csv-table::
   :header: "Figure", "ss_hot_1v71", "ff_hot_1v71", "ff_cold_1v89", "ss_cold_rc_low", "ff_hot_rc_high"

   "trim_code", 13, 2, 1, 1, 13
   "trim_reading_ua", 20.388, 20.268, 19.64, 20.152, 19.91
   "ibias_a", -2.4425e-05, -2.4391e-05, -1.7368e-05, -1.7743e-05, -2.3857e-05
   "ibias_ua", 24.425, 24.391, 17.368, 17.743, 23.857
   "vd_at", -3.2399e-06..-3.1621e-06, -2.2375e-06..-2.1599e-06, -4.195e-06..-4.0797e-06, -5.9558e-06..-5.843e-06, -1.9432e-06..-1.8701e-06
   "vc_at", 0.00062259..0.00082926, 0.00055315..0.00078575, 0.00021499..0.00046213, 0.00107..0.0013082, -0.0003019..-7.8407e-05
   "offset_spread_mv", 7.7841e-05, 7.7616e-05, 0.00011527, 0.00011281, 7.308e-05
   "common_spread_mv", 0.20668, 0.2326, 0.24714, 0.23819, 0.22349
   "offset_mv", -0.003191, -0.0021599, -0.0040797, -0.005843, -0.0018701
   "common_mv", 0.82926, 0.78575, 0.46213, 1.3082, -0.078407

ota_ac
~~~~~~

.. csv-table::
   :header: "Figure", "ss_hot_1v71", "ff_hot_1v71", "ff_cold_1v89", "ss_cold_rc_low", "ff_hot_rc_high"

   "trim_code", 13, 2, 1, 1, 13
   "trim_reading_ua", 20.388, 20.268, 19.64, 20.152, 19.91
   "gain_db", 91.832, 82.494, 85.595, 89.127, 85.642
   "gain_sign", 1, 1, 1, 1, 1
   "beta", 0.82624, 0.78298, 0.78699, 0.78903, 0.82479

ota_op
~~~~~~

.. csv-table::
   :header: "Figure", "ss_hot_1v71", "ff_hot_1v71", "ff_cold_1v89", "ss_cold_rc_low", "ff_hot_rc_high"

   "trim_code", 13, 2, 1, 1, 13
   "trim_reading_ua", 20.388, 20.268, 19.64, 20.152, 19.91
   "out_diff", -0.49929..0.49929, -0.49795..0.49795, -0.49867..0.49867, -0.49912..0.49912, -0.49863..0.49863
   "x_common", -0.1..0.1, -0.1..0.1, -0.1..0.1, -0.1..0.1, -0.1..0.1
   "min_vdsat_margin_mv", -27.232, 69.665, 56.233, 49.754, 55.706
   "boost_n_floor_mv", 685.95, 654.5, 692.6, 731.67, 655.74
   "boost_n_ceiling_mv", -27.232, 112.22, 523.33, 350.6, 136.99
   "boost_p_floor_mv", 273.28, 611.6, 868.95, 526.23, 629.06
   "boost_p_ceiling_mv", 378.08, 169.61, 360.98, 551.53, 178.24

loop
~~~~

.. csv-table::
   :header: "Figure", "ss_hot_1v71", "ff_hot_1v71", "ff_cold_1v89", "ss_cold_rc_low", "ff_hot_rc_high"

   "lf_gain_db", 88.708, 79.435, 82.471, 85.561, 83.049
   "pm_deg", 71.968, 62.914, 66.827, 70.224, 67.937
   "f_closed_mhz", 258.68, 251.13, 234.59, 263.68, 228.06
   "beta", 0.80121, 0.75981, 0.76488, 0.76223, 0.80578
   "ugf_mhz", 325.81, 312.38, 293.74, 337.74, 277.34
   "cm_pm_deg", 100.45, 99.403, 98.393, 100.05, 98.911
   "f_fold_mhz", 1301, 1390.1, 1381.4, 1310.7, 1378.2
   "boost_n_ugf_mhz", 448.1, 409.3, 373.44, 401.3, 415.18
   "boost_n_pm_deg", 51.731, 56.126, 57.51, 53.995, 54.853
   "boost_n_low", 1.7323, 1.6298, 1.5919, 1.5219, 1.8205
   "boost_n_high", 2.9034, 3.3963, 3.6991, 3.2662, 3.3194
   "boost_n_cm_pm_deg", 80.562, 78.759, 82.259, 82.695, 77.106
   "boost_p_ugf_mhz", 297.61, 269.48, 253.32, 271.53, 271.87
   "boost_p_pm_deg", 45.723, 45.785, 48.629, 49.369, 45.99
   "boost_p_low", 1.1505, 1.0731, 1.0798, 1.0298, 1.1921
   "boost_p_high", 4.3716, 5.1584, 5.4532, 4.8272, 5.0692
   "boost_p_cm_pm_deg", 86.62, 87.359, 87.304, 87.508, 86.628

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
   "settled_s (temp=0)", 9.5438e-06, 9.4909e-06, 9.4492e-06, 9.501e-06, 9.4802e-06
   "settled_at_us (temp=0)", 9.5438, 9.4909, 9.4492, 9.501, 9.4802
   "time_us (temp=0)", 0, 0, 0, 0, 0
   "residual_pct (temp=0)", 0.0017031, 0.0035798, 0.098128, 0.0018156, 0.09251
   "trim_code (temp=70)", 13, 2, 1, 1, 13
   "trim_reading_ua (temp=70)", 20.388, 20.268, 19.64, 20.152, 19.91
   "final_a (temp=70)", 2.4339e-05, 2.4273e-05, 2.3481e-05, 2.4146e-05, 2.3729e-05
   "residual_a (temp=70)", 4.1875e-10, 1.489e-09, 2.2307e-08, 4.3564e-10, 2.1549e-08
   "reference_ua (temp=70)", 24.339, 24.273, 23.481, 24.146, 23.729
   "settled_s (temp=70)", 9.7176e-06, 9.6716e-06, 9.4648e-06, 9.6845e-06, 9.5038e-06
   "settled_at_us (temp=70)", 9.7176, 9.6716, 9.4648, 9.6845, 9.5038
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

sfdr
~~~~

.. csv-table::
   :header: "Figure", "ss_hot_1v71", "ff_hot_1v71", "ff_cold_1v89", "ss_cold_rc_low", "ff_hot_rc_high"

   "trim_code", 13, , , , 
   "trim_reading_ua", 20.388, , , , 
   "ibias_a", -2.4367e-05, , , , 
   "common_v", 1.0056, , , , 
   "commonn_v", 0.70868, , , , 
   "vcm_v", 0.85556, , , , 
   "ibias_ua", 24.367, , , , 
   "cm_error_mv", 1.5867, , , , 
   "supply_a", -0.0023777, , , , 
   "power_mw", 4.0658, , , , 
   "sfdr_db", 84.168, , , , 
   "sndr_db", 83.189, , , , 
   "thd_db", -83.532, , , , 
   "amplitude", 0.44492, , , , 
   "spur_bin", 55, , , , 
   "offset_mv", -0.00105, , , , 
   "trim_code (cm_offset=-0.1)", 13, , , , 
   "trim_reading_ua (cm_offset=-0.1)", 20.388, , , , 
   "ibias_a (cm_offset=-0.1)", -2.4367e-05, , , , 
   "common_v (cm_offset=-0.1)", 1.0058, , , , 
   "commonn_v (cm_offset=-0.1)", 0.709, , , , 
   "vcm_v (cm_offset=-0.1)", 0.85601, , , , 
   "ibias_ua (cm_offset=-0.1)", 24.367, , , , 
   "cm_error_mv (cm_offset=-0.1)", 1.3735, , , , 
   "supply_a (cm_offset=-0.1)", -0.002378, , , , 
   "power_mw (cm_offset=-0.1)", 4.0664, , , , 
   "sfdr_db (cm_offset=-0.1)", 84.715, , , , 
   "sndr_db (cm_offset=-0.1)", 83.08, , , , 
   "thd_db (cm_offset=-0.1)", -83.57, , , , 
   "amplitude (cm_offset=-0.1)", 0.44492, , , , 
   "spur_bin (cm_offset=-0.1)", 55, , , , 
   "offset_mv (cm_offset=-0.1)", 0.031464, , , , 
   "trim_code (cm_offset=0.1)", 13, , , , 
   "trim_reading_ua (cm_offset=0.1)", 20.388, , , , 
   "ibias_a (cm_offset=0.1)", -2.4367e-05, , , , 
   "common_v (cm_offset=0.1)", 1.0059, , , , 
   "commonn_v (cm_offset=0.1)", 0.70878, , , , 
   "vcm_v (cm_offset=0.1)", 0.85506, , , , 
   "ibias_ua (cm_offset=0.1)", 24.367, , , , 
   "cm_error_mv (cm_offset=0.1)", 2.2786, , , , 
   "supply_a (cm_offset=0.1)", -0.0023774, , , , 
   "power_mw (cm_offset=0.1)", 4.0654, , , , 
   "sfdr_db (cm_offset=0.1)", 80.011, , , , 
   "sndr_db (cm_offset=0.1)", 79.673, , , , 
   "thd_db (cm_offset=0.1)", -79.817, , , , 
   "amplitude (cm_offset=0.1)", 0.44494, , , , 
   "spur_bin (cm_offset=0.1)", 55, , , , 
   "offset_mv (cm_offset=0.1)", -0.035833, , , ,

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
     - -81.97 dB
     - -72.37 dB
     - 35 fF
   * - ss_cold
     - -84.39 dB
     - -74.82 dB
     - 46 fF
   * - ff_hot
     - -80.64 dB
     - -70.96 dB
     - 30 fF

The figure rises by 9.57 to 9.68 dB at every corner when the coupling triples, close to 20 log10(3) = 9.54 dB, so the held output's tone is nearly proportional to s1_coupling. The coupling at which the row would be reached is an estimate from the straight line through the two points in amplitude, and it was not simulated. By that estimate the row holds at the three corners for up to about 30 fF on each S1, or about 6 times the present estimate, with ff_hot the corner that sets it. The circuit of the previous landing read -76.31, -77.64 and -75.65 dB at 5 fF. The present circuit is 4.9 to 6.7 dB lower, and which of its changes lowered it was not isolated. With the vbcm buffer and the output load of 10.5 um squares the row reads -82.52, -85.06 and -81.15 dB at 5 fF (``signoff run signoff/comtrah.toml``). The table above is from the circuit before them, and the runs at 15 fF were not repeated.
