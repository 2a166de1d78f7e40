Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the requirements and the plan. Each finding came with a failing case worked by hand from the kit's model cards. A second reading of the plan against the specification added four more cases (S1 to S4). The table keeps every finding with its severity, the fix or the reason for none, and the run that covers it. Every run named here is a schematic simulation with ``signoff sim signoff/comtrah.toml BENCH --corner CORNER`` unless it says otherwise. The results of those runs are in `Runs of the serious findings`_ and in the run-time table of Run times.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold and 1.71 V with the input common mode at vcm + 0.1 V, a standard NMOS input pair leaves the tail 0 to 65 mV, so gm and slew current collapse.
     - serious
     - LVT input pair (nfet_01v8_lvt, 120 um by 0.5 um, gm/Id 17) with its Cgs in beta, and a 300 um tail. The S3 fallback (x reset to its own level) is not needed, because the tail keeps more than 50 mV.
     - ota_op at ss_cold with x at vcm - 0.1 V and vcm + 0.1 V. The settle and sfdr crossing runs at vin_cm = vcm + 0.1 V are not run yet.
   * - R2
     - Standard PMOS cascodes need gates near 0.41 V at ss_cold, at the floor of boost_p, and a fixed boost_p CMFB reference pushes the fold nodes to VDD.
     - serious
     - LVT PMOS cascodes (pfet_01v8_lvt, L 0.35 um), boost_p referred to vcp, a VDD-referenced replica in the bias cell, and boost_n re-centred.
     - ota_op at ss_cold and ff_hot, booster outputs against their floors and ceilings.
   * - R3
     - With x+ on the non-inverting input, S3 and S2 close positive loops and the outputs latch in the first track phase.
     - serious
     - x+ drives inn and x- drives inp, in the top netlist and in the hold fixture.
     - First-track transient at tt (settle), and lf_gain_db of the loop bench, which is positive for negative feedback.
   * - R4
     - SFDR-length transients dominate CI, which would exceed 30 minutes on 8 cores.
     - serious
     - Run-time table with a CPU target per run, second circuit fault aimed at the short ota_ac bench.
     - Every bench's CPU time on one thread at tt, in Run times.
   * - R5
     - A model whose only nonlinearity is Ron(v) reads about 4 dB better SFDR than the transistors.
     - serious
     - Model with slew limit, step-dependent residual and signal-dependent pedestal.
     - Not built yet. The model bench and its rows stand in the pending list.
   * - R6
     - A clk to p2 delay of 0.6 ns leaves 50 ps for the clk to p1a path.
     - minor
     - 1.0 ns at tt and 1.5 ns at ss_cold, settling budget recomputed.
     - clkgen at tt, ss_cold and ff_hot with the real switch gates as load.
   * - R7
     - The hold load omitted switch junctions, S1 at node s and the MIM corner.
     - minor
     - Budget counts about 1.8 pF at tt and 2.0 pF at ss_cold.
     - settle at ss_cold.
   * - R8
     - Ron within 20 % over the swing cannot hold with LVT devices at ss_cold.
     - minor
     - S1 sized for HD3 by a simulated tracking run, which also counts the signal-dependent channel charge that the Ron ratio misses (see Design notes).
     - switch at ss_cold (hd3_suppression_db), and sfdr.
   * - R9
     - The OTA noise in hold is about 150 to 180 uV, not 100 uV.
     - minor
     - Budget corrected, model to add the track-phase noise.
     - noise at tt.
   * - R10
     - Trim switches of up to 10 % of their segment lose the low-Rb end of the range.
     - minor
     - Each switch below 2 % of its segment, range over corners and samples, largest step 7 % or less.
     - trim at ss_cold with 20 samples, printing each code and its error.
   * - R11
     - A clock held low from the start leaves the output common mode railed, which reads as a pass.
     - minor
     - Warm-up first, then the clock stops. The bench fails unless the output common mode is within 20 mV of vcm and neither output is within 200 mV of a rail.
     - feedthrough at tt. The run with the clock held from the start is not made yet.
   * - R12
     - The SC CMFB takes 20 % of its error a cycle, so 16 cycles from a far operating point leave the common mode 22 mV off.
     - minor
     - cmfb and the outputs start from initial conditions near their steady levels, and every transient bench fails unless the output common mode is within 5 mV of vcm when it starts measuring.
     - settle, sfdr and feedthrough print cm_error_mv and stop with an error outside the limit.
   * - S1
     - If the S3 fallback is taken, nothing closes a loop or resets the output in track, so a hold may start from the last held value and miss 10 ns.
     - serious, for the fallback
     - The fallback is not taken. Should it ever be, the fallback needs a switch that shorts the outputs in track, with its junctions in the hold load.
     - ota_op at ss_cold, whose tail margin decides it.
   * - S2
     - The trim procedure could judge the current at the pin that chose the code, which hides the error of the test copy.
     - serious
     - error_pct is the absolute error of the reference current inside the bias cell at the code picked from ibias_test alone.
     - trim at every corner with 20 samples.
   * - S3
     - The next stage needs the T&H phases, which comtrah did not bring out, so a user's own clock could sample a collapsing output.
     - serious
     - comtrah brings out p1, p2 and p2a with their complements. p2a falls before p2. The benches clock the next stage from these pins.
     - The row next_stage_phase of the project's configuration (p2a falls 0.1 ns or more before p2, clkgen at every corner), and every transient bench.
   * - S4
     - No bench said which trim code it runs at, so a corner could run at code 8 with 35 % too much current.
     - serious
     - Every T&H and OTA bench picks its code at 27 C from the test pin of its own bias cell, by the trim procedure's rule, then runs at the corner's temperature.
     - Every bench prints trim_code and trim_reading_ua, and the row bench_trim of the project's configuration holds the settle testbench's reading within 19.3 to 20.7 uA at every corner.

Runs of the serious findings
----------------------------

Each run below was made once on the schematic of this landing, at the code that the testbench picks at 27 C (code 8 at tt, 13 at ss_cold and 1 at ff_hot).

**R1, headroom.** ota_op at ss_cold holds x at vcm - 0.1 V and vcm + 0.1 V, each with the outputs at vcm - 0.25 V and vcm + 0.25 V. The least Vds - Vdsat over the 45 devices of the OTA and its boosters is 60.1 mV, on the tail with x at vcm - 0.1 V, against 50 mV. It is 77.1 mV at tt and 66.1 mV at ff_hot. The fallback of the plan is therefore not taken. The settle and sfdr runs at ss_cold with vin_cm = vcm + 0.1 V are crossing runs and are not made yet.

**R2, booster reach.** The same ota_op runs give the distance of each booster output to its floor and ceiling, read as the Vds - Vdsat of its output cascode:

.. list-table::
   :header-rows: 1

   * - mV
     - tt
     - ss_cold
     - ff_hot
     - limit
   * - boost_n floor, ceiling
     - 743, 246
     - 749, 208
     - 746, 227
     - 150
   * - boost_p floor, ceiling
     - 625, 355
     - 424, 519
     - 817, 152
     - 150

Every output keeps 150 mV, but the boost_p ceiling at ff_hot has only 1.7 mV to spare. ota_gain is 90.5 dB at ss_cold and boost_p_high is 4.83 there (signoff run). The least boost_p output during an ss_cold settle run is not recorded yet, because the settle testbench does not save the booster outputs.

**R3, loop sign.** In the settle run at tt, which starts from the operating point with the input at minus full scale, the differential output stays within 0.017 mV of zero through the first track phase and reaches -499.98 mV in the first hold. The loop testbench gives lf_gain_db = 83.1 dB at tt, positive for negative feedback.

**R4, run time.** Every testbench's CPU time on one thread at tt is in Run times. The whole signoff run takes about 6 minutes on 8 cores.

**Minor findings.** clkgen gives clk to p2 of 0.95 ns at tt, 1.18 ns at ss_cold and 0.81 ns at ff_hot, non-overlaps of 0.33 ns or more, and 19 ps or less of skew between a phase and its complement (R6). settle at ss_cold reads 0.123 mV (R7). switch at ss_cold gives the tracking HD3 88.4 dB and HD5 69.5 dB below the fundamental (R8). noise reads 244 uV at tt, with 227 uV from the OTA in hold and 91 uV of sampled kT/C (R9). trim at ss_cold with 20 samples picks codes 12 and 13, none at an end, with a worst error of 3.14 % (R10). With the clock held low from the start (``make held-clock``, which applies a planted testbench bug to a copy), feedthrough stops with "the held output is 378.9 mV from the input at the last clock fall" (R11). settle prints a common-mode error of +1.4, +1.3 and -3.9 mV at the three corners (R12).
