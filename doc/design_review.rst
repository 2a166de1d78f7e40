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
     - LVT input pair (nfet_01v8_lvt, now 120 um by 0.15 um, gm/Id 22) with its Cgs in beta, and a 480 um tail whose gate a follower sets at the tail's own Vds. x is now reset to vcm in track because of the noise (R18), not for the tail, which keeps more than 50 mV.
     - ota_op at ss_cold with x at vcm - 0.1 V and vcm + 0.1 V, and the rows settle_input_cm and sfdr_input_cm at ss_cold (C3).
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
     - Model with slew limit, step-dependent residual and signal-dependent pedestal. On the extracted core these were not enough (see `The model against the transistors`_), and the model also reads the tracked charge at the p1a edge of a sampled sine and the residual of that sine's holds.
     - Row model_sfdr at every corner: 0.32, 0.06 and 0.06 dB. The runs with and without each term are below. tests/test_model_fit.py holds a synthetic slew-limited amplifier whose third harmonic the fitted residual reproduces within 0.1 dB.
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
     - S1 is a native NMOS beside a small LVT PMOS, sized by simulated tracking HD3 at the three corners and three input common modes (see Design notes and C2).
     - switch at ss_cold (HD3 and HD5 at vcm and vcm -/+ 0.1 V), sfdr, and the crossings.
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
     - feedthrough at every corner, and ``make held-clock``, which holds the clock low from the start in a copy and stops with the output common mode 164 mV and the summing nodes 141 mV from vcm (ota extracted, tt).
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

The runs of this section were made on the first cut, before the changes listed in `Review of the first cut and of the layout plan`_, and they describe that circuit.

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

Review of the first cut and of the layout plan
----------------------------------------------

The first cut was read as a designer reads it and checked with single runs (C1 to C7), and the plan's Layout, Model and Run time sections were read against the first cut (R13 to R17). Each run below was made on the present circuit with ota extracted (``signoff run signoff/comtrah.toml``) unless it says schematic, in which case it is ``signoff sim signoff/comtrah.toml BENCH --schematic``.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With the start-up device of the bias cell disconnected, the reference stays near 0.17 pA at 0 C, yet startup read 1.40 us, because its 1 % band was drawn around the run's own final current.
     - serious
     - The startup testbench runs at the code picked at 27 C, and a final current outside 12 to 29 uA reads as not started, with a start-up time of the whole 10 us after the ramp.
     - The fault startup_disconnected of signoff/comtrah.toml (tests/faults/bias_startup_disconnected.patch). It reads 10 us at both temperatures of every corner, with a residual of 11 % to 1790 %, and is caught. The clean design reads 0 us at both temperatures of every corner.
   * - C2
     - sfdr at ss_cold with the input common mode at vcm - 0.1 V read 59.4 dB, with the third harmonic largest.
     - serious
     - The LVT input switch has a Ron peak near 1.0 V at ss_cold, and no LVT sizing removed it. S1 is a native NMOS beside a small LVT PMOS (design notes).
     - Row sfdr_input_cm at ss_cold: 77.7 dB at vcm - 0.1 V and 80.4 dB at vcm + 0.1 V.
   * - C3
     - settle and sfdr at ss_cold with the input common mode at vcm + 0.1 V stopped at the 5 mV output common-mode check (6.4 mV).
     - serious
     - The tail gate comes from a flipped-voltage-follower copy of the tail at the tail's own Vds, so the tail current holds as x moves in hold, and the vbcm replica follows the summing nodes.
     - Rows settle_input_cm (0.163 and 0.173 mV at vcm - 0.1 V and vcm + 0.1 V) and sfdr_input_cm at ss_cold. The output common mode is 0.16 to 1.0 mV from vcm in those runs. cm_gap moves the tail current by 0.16 % for x from vcm - 0.09 V to vcm + 0.09 V (schematic, tt).
   * - C4
     - sfdr_mismatch sample 3 stopped at the 5 mV check with 5.8 mV.
     - serious
     - R16, with the booster CMFB range doubled and centred and the sinks widened (design notes). This is the third recorded attempt.
     - Row sfdr_mismatch: 79.6 to 83.7 dB in all five samples, whose output common mode is -0.65 to 4.08 mV from vcm. cm_gap over 20 samples (schematic, tt): gap to vbcm -4.75 to 2.19 mV, sigma 1.67 mV.
   * - C5
     - sfdr at ss_cold read 69.2 dB, limited by the fifth harmonic.
     - minor
     - The same Ron peak of the LVT input switch (C2). The fifth harmonic of the switch design run at ss_cold is now 98.7 dB below the fundamental. The model's tracking term carries a v^4 coefficient for it.
     - Row sfdr at ss_cold: 79.6 dB, largest spur the third harmonic (bin 55). The model reads 79.57 dB there, its largest spur also bin 55.
   * - C6
     - Layout parasitics of 40 fF on each fold node and output raised the settle error at ss_cold from 0.122 to 0.133 mV.
     - room, not a fault
     - None. The drawn ota carries 114 to 124 fF on its fold nodes and 100 to 106 fF on its outputs (doc/layout.rst).
     - Row settle on the extracted core: 0.010, 0.174 and 0.037 mV at tt, ss_cold and ff_hot.
   * - C7
     - Other crossings (settle at ss_cold, vcm - 0.1 V; sfdr at ff and ss at 70 C and 1.71 V; trim at ss and ff with the passives swapped) were met, each trim one code from its end.
     - none
     - None.
     - make crossings, doc/crossings.rst.
   * - R13
     - With noise in the model's 128-point record, the largest noise bin sits near -73.5 dBc, about 9 dB above the transistors' spurs at tt.
     - serious
     - The 128-point comparison record runs without the noise term, and the 4096-point SNDR record keeps it.
     - With the noise term in the 128-point record the model reads 73.7, 73.6 and 72.9 dB at tt, ss_cold and ff_hot, 6.5 to 8.5 dB from the transistors (the bench's Icarus step with noise on, run by a scratch script on the fitted parameters of the model runs, ota extracted). Without it, row model_sfdr holds (0.32, 0.06, 0.06 dB). model/check_tb.sv plants a third harmonic at -81 dBc and reads it back within 0.5 dB (tests/test_model_sv.py).
   * - R14
     - The loop testbench renamed booster drains inside the boost_n and boost_p subcircuits, which a flat extracted netlist does not have, so eight met rows would fail at every corner.
     - serious
     - The testbench flattens ota and splits it by net: gates on cmfb, and whichever diffusion terminal sits on gnp, gnn, gpp or gpn. It checks the widths on those nets against the schematic's.
     - tests/test_loop_split.py, and the loop rows on the extracted core (loop_pm 78.2 to 87.1 degrees, boost ratios 1.72 or more).
   * - R15
     - At code 8 a 12 to 29 uA guard would fail the clean design at ff_hot and 70 C (about 32 uA).
     - serious
     - The startup testbench runs at the code picked at 27 C.
     - startup at ff_hot picks code 1 and reads 17.3 uA at 0 C and 23.5 uA at 70 C.
   * - R16
     - The vbcm replica in the bias cell had about a sixth of the area of the devices it copies and carried most of the variance of the output common mode.
     - serious
     - The replica is inside ota at half scale in the OTA's own fingers (design notes). The reviewer's other proposal, turning the 5 mV check into a check that the common mode has settled, was not taken, because the check is a gate and the design can be brought inside it.
     - sfdr_mismatch and cm_gap, as for C4.
   * - R17
     - The model bench, with its own sfdr transient and block runs, takes more than its 6 minute target a corner.
     - minor
     - One shared block transient a corner and a target of 9 minutes.
     - The shared transient is built, but the bench takes 13.1 CPU-minutes a corner at tt (block transient 322 s, ota_ac and noise 30 s, sfdr transient 407 s, Icarus 24 s), over the 9 minute target. It runs at three corners and three more for the model fault (Run times).

The changes made for these cases depart from the plan in the input switch (a native NMOS), the tail bias (a local follower instead of vbt), the place of the vbcm replica and the booster CMFB currents. They were checked by the runs above and by the crossing runs, and they have not been given a review by reviewers outside this work.

On the present circuit, ota_op (``signoff sim signoff/comtrah.toml ota_op --corner CORNER --schematic``) gives a least Vds - Vdsat of 82.6 mV at tt, 53.5 mV at ss_cold and 55.4 mV at ff_hot over every device of ota but the CMFB switches. The 53.5 mV at ss_cold is on the tail copy M14 with x at vcm - 0.1 V, where the tail M0 keeps 60.2 mV. Each booster output keeps 191 mV or more from its floor and its ceiling at the three corners (R2), the least being the boost_p ceiling at ff_hot.

Review of the noise figure and the hold margins
-----------------------------------------------

A review of the drawn design (R18 to R21) found that the printed noise left out a term, that the load devices set most of the noise, and that three margins were not judged. Every figure below is with ota extracted, from ``signoff sim signoff/comtrah.toml BENCH --corner CORNER``, unless it says schematic. The departures from the plan that these findings caused are listed in the design notes (summing-node reset, input pair, noise-bandwidth load, sinks, cascodes).

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - The noise testbench left out the noise frozen on x when S3 opens, which reaches the output multiplied by 1/beta. With S3 across x and the output it was 278 uV at tt (schematic), and the whole figure about 370 uV against 250 uV. beta was 0.50 to 0.53 on the extracted core.
     - serious
     - The testbench prints hold_uv, track_uv and noise_uv, their root sum of squares, and the model takes noise_uv. x is reset to vcm in track and the outputs are shorted by S4. The input pair is 0.15 um long, and a differential load narrows the noise bandwidth. noise_uv is 188.4, 178.5 and 217.4 uV at tt, ss_cold and ff_hot, and beta 0.778, 0.801 and 0.753. The OTA offset is no longer stored, and sfdr prints the output offset (offset_mv).
     - The row noise and the model's sndr at the three corners (``signoff run signoff/comtrah.toml``), and ota_ac for beta. The terms and the steps of the redesign are in the design notes (Noise).
   * - R19
     - The sinks (5.0 mS) and fold sources (5.6 mS) out-gm the input pair (4.5 mS), so the load set half the hold noise, and the rise was not broken down by device.
     - moderate
     - Sinks of 48 um at gm/Id 11 (3.6 mS against the pair's 5.7 mS at tt). The fold sources keep their size for the fold-node pole. The budget by device, before and after, at tt and ff_hot is in the design notes (Noise). The sinks are still the largest group, at 28.9 % of the hold term at tt.
     - The noise testbench's .noise contributions at tt and ff_hot, and cm_gap with 20 samples at tt (schematic), which holds the sink width against the common-mode gap in mismatch.
   * - R20
     - The least headroom is at the crossing ss, 1.71 V, 70 C (17.9 mV on the PMOS cascode M6, 46.6 mV on the boost_n ceiling), and ss_cold with low passives gave 29.3 mV on M20. ota_op and sfdr were not part of make crossings.
     - moderate
     - make crossings runs ota_op at every crossing and sfdr at ss_hot_1v71. The tail and its copies are wider, M12 and M13 run at half the pair's current density, and M7, M8, M17 and M18 are LVT. At the three corners every device keeps 53 mV or more and every booster output 191 mV (ota_op, schematic). The crossing cases below 50 mV or 150 mV are listed in the crossing table with their figures and reasons.
     - ota_op at the three corners and make crossings (see Crossings).
   * - R21
     - boost_p's own differential phase margin was 35 to 38 degrees, and no row judged either booster's.
     - moderate
     - Rows boost_n_pm and boost_p_pm of 45 degrees or more at every corner. The PMOS cascodes are 150 um by 0.4 um, whose gate load sets boost_p's bandwidth, and the larger differential load lowers the closed-loop bandwidth that boost_p_low compares with. boost_p_pm reads 46.7, 47.6 and 46.2 degrees and boost_n_pm 52.5, 50.6 and 55.1 degrees at tt, ss_cold and ff_hot, and boost_p_low 1.13, 1.15 and 1.08.
     - The rows boost_n_pm and boost_p_pm (loop, ``signoff run signoff/comtrah.toml``).

The changes made for these findings depart from the plan in the reset of x (to vcm, with the outputs shorted by S4 in track), the differential load across the outputs, the input pair's length and the sink and cascode sizes. They were checked by the runs above and by the crossing runs, and they have not been given a review by reviewers outside this work.

The model against the transistors
---------------------------------

Each figure is the SFDR of the 61-in-128 record in dB, with ota extracted. The transistor figures and attempts 1, 2 and 4 come from ``signoff sim signoff/comtrah.toml model --corner CORNER`` with the model bench as it then stood, and attempt 4 and its rows without a term equal the model rows of ``signoff run signoff/comtrah.toml``. Attempt 3 was fitted by a scratch script that called the bench's own block transient, fit and Icarus steps on the cells of those runs, and is not kept. The first three attempts fitted the terms of the plan and missed by 2.4 to 8.1 dB, so the fourth adds the residual of a sampled sine's holds (design notes).

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Model
     - tt
     - ss_cold
     - ff_hot
   * - Transistors (sfdr testbench)
     - 80.26
     - 79.63
     - 81.44
   * - 1: tracking tau(v) from a stretch of continuous tracking, pedestal from a slow ramp, residual from steps out of the reset level
     - 86.13
     - not run
     - not run
   * - 2: as 1, with the residual of each step after a sample at another level
     - 88.35
     - 75.90
     - 87.20
   * - 3: tracking read at the p1a edge of a sampled sine
     - 84.26
     - 82.70
     - 83.80
   * - 4: as 3, with the residual of the sampled sine's holds (the model as it stands)
     - 79.94
     - 79.57
     - 81.37
   * - 4 without the slew term
     - 79.94
     - 79.57
     - 81.37
   * - 4 without the residual of the reset step and of the previous sample
     - 79.94
     - 79.52
     - 81.34
   * - 4 without the pedestal
     - 80.61
     - 83.37
     - 81.13
   * - 4 without the residual of the sampled holds
     - 84.34
     - 84.58
     - 83.72
   * - 4 with the switch term alone
     - 87.18
     - 88.06
     - 89.97

The slew term changes nothing, because the fitted slewing threshold (3.3 to 4.1 V, the fastest output slope in hold of 2.6 to 3.9 V/ns times the closed-loop time constant of 1.0 to 1.3 ns) lies above every step that the record makes. The residual of the reset step is 2e-5 to 4e-4 of the step and linear, and that of the previous sample below 2 uV, so together they move the SFDR by 0.05 dB or less. The terms that set the SFDR were the tracking at the sampling instant, the pedestal and the residual of the sampled holds. The table and these figures describe the circuit of the previous landing, before the changes of R18 to R21, and the model as it was before R22. With the buffer of R30 and before R22, the model bench read 91.08, 79.84 and 87.97 dB on the transistors at tt, ss_cold and ff_hot against 89.87, 80.22 and 88.50 dB for the model. The model of R22 reads 91.64, 78.62 and 86.75 dB against 92.52, 79.89 and 88.31 dB (sfdr_delta_db of 0.88, 1.28 and 1.55 dB), the model's SNDR over 4096 points, with the whole noise figure of the noise testbench, is 64.40, 64.85 and 63.09 dB, and with the planted fault s1n_wrong_cell model_sfdr reads 11.9, 28.0 and 10.5 dB (``signoff run signoff/comtrah.toml``, commit 0f04733).

Review of the model
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The model was fitted partly on holds of the comparison record. With its fitted parameters unchanged it read 4.9 and 6.3 dB below the transistors at 4.06 and 11.56 MHz at tt, and 6.3 and 11.4 dB at ss_cold, and it had almost no fifth harmonic where the transistors show -91 to -102 dBc.
     - serious
     - No block record is at a comparison's tone. Each mechanism has its own term fitted from its own record: S1's tracking from the top plates over sines at 5.3, 11.9 and 17.7 MHz, what S3 adds as it opens from the charge held in the same holds, the static error of sample and hold as a quintic from the slow ramp, the residuals of the hold from step pairs. The model then meets 3 dB at every tone of 13, 25, 37, 49 and 61 cycles at tt and ss_cold (datasheet, Model against the transistors at other tones), within 1.82 dB (commit 0f04733).
     - The row model_sfdr at every corner, ``make model-tone`` at any tone, and the planted fault s1n_wrong_cell.

The mechanisms were separated at ss_cold on runs of the sfdr testbench at 13, 37 and 61 cycles that also saved both plates of each Cs (scratch copies of the deck as the last whole ``signoff run`` wrote it, ota extracted, not kept). Each figure is the third harmonic against the fundamental, with its phase against the fundamental's third power.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Read at
     - 4.06 MHz
     - 11.56 MHz
     - 19.06 MHz
   * - top plates 0.5 ns before S3 opens (S1's tracking)
     - -100.7 dBc, -118 deg
     - -90.6 dBc, -91 deg
     - -80.0 dBc, -101 deg
   * - charge on Cs 10 ns into hold (after S3 opens)
     - -97.5 dBc, -36 deg
     - -90.1 dBc, -64 deg
     - -79.8 dBc, -94 deg
   * - output 10 ns into hold
     - -94.2 dBc, -22 deg
     - -89.5 dBc, -54 deg
     - -79.9 dBc, -92 deg
   * - output, fifth harmonic
     - -95.1 dBc, 3 deg
     - -95.3 dBc, 2 deg
     - -100.3 dBc, -24 deg

S1's tracking is in quadrature and grows about as the frequency at the low tones and as its 2.4th power at the high ones, so it needs terms in the slope squared and cubed beside tau(v). S3's opening adds an in-phase part of about -96 dBc that changes little with frequency. The hold adds a static third harmonic and a static fifth of -95 dBc, which the slow ramp measures. What the hold keeps of the previous sample is below 4 uV over every step of the record (step pairs at ss_cold, m1 of -4.8e-6 and m3 of 3.4e-6 per V^3), so incomplete settling sets neither harmonic. The failed fits on the way are in the design notes (Model).

Review of the noise redesign
----------------------------

The redesign of R18 to R21 was read against the specification and measured in copies, over mismatch at every corner (R28 to R31). Every figure below is with ota extracted, from ``signoff run signoff/comtrah.toml``, unless it says schematic, in which case it is ``signoff sim signoff/comtrah.toml BENCH --corner CORNER --schematic`` with the samples named.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R28
     - The track term read 89.6, 80.0 and 103.3 uV at tt, ss_cold and ff_hot, below the floor of any resistive reset, sqrt(2kT/(Cs beta)). The .noise runs stopped at 20 GHz, and the kit's MOS channel noise at Vds = 0 reads under 4kT/Ron.
     - moderate
     - The noise testbench integrates to 2 THz, prints the floor at the run's temperature with Cs and beta of the corner (floor_uv), and takes the larger of the floor and the .noise figure (track_noise_uv) as track_uv, which the model also takes. The floor is the larger at every corner: floor_uv reads 101.3, 90.0 and 117.0 uV against a track_noise_uv of 92.0, 81.2 and 107.0 uV at tt, ss_cold and ff_hot, and noise_uv reads 190.6, 177.8 and 221.4 uV against 250 uV. The design notes (Noise) give the reasons.
     - The row noise and the model's sndr at the three corners.
   * - R29
     - The OTA's offset is not stored and no row bounded it. A deck read in the ninth hold gave -14.9 to 9.2 mV at tt and -32.1 to 18.9 mV at ss_cold over 20 samples, with the same seeds about doubled at ss_cold.
     - serious
     - The offset testbench starts from a supply ramp without initial conditions and reads the offset 10 ns into the last 8 of 64 holds, and the rows output_offset (within 20 mV, 2 % of full scale) and output_cm judge it over 10 mismatch samples at every corner. The offset reads -2.19 to 4.52 mV at tt, -2.05 to 4.66 mV at ss_cold and -2.49 to 4.70 mV at ff_hot, with a sigma of 2.0 to 2.3 mV. The budget by device at tt and ss_cold and the cause of the doubling are in the design notes (Output offset). The MDAC stage section of the architecture counts the T&H's offset in the stage's range.
     - The rows output_offset and output_cm, and ``make offset-budget``.
   * - R30
     - The output common mode in hold reached 4.8 to 6.0 mV over mismatch, past the testbenches' 5 mV check, and cm_gap gave a sigma of 2.21 mV at tt (schematic, 20 samples).
     - moderate
     - vbcm is driven from cmfb by a unity-gain buffer inside ota in place of the replica, so only the buffer's own offset is left (design notes, CMFB reference). The output common mode reads -0.17 to 1.70 mV at tt, -0.21 to 2.21 mV at ss_cold and -0.77 to 1.38 mV at ff_hot, and cm_gap gives a sigma of 0.58 mV (-1.42 to 0.22 mV, schematic, 20 samples at tt). The 5 mV check of the testbenches is unchanged.
     - The row output_cm at every corner, and cm_gap (make design-runs).
   * - R31
     - Mismatch sample 13 at ss_cold never reached a working state: its outputs swung between the rails with a period near three clock cycles.
     - serious
     - The mechanism is a positive loop in large signal through boost_n, the vbcm replica and the SC CMFB, entered when the bias overshoots at start-up (design notes, Start-up and the second state). The buffer removes the loop, and boost_n's current sinks are 12 um, so its CMFB pairs steer mid-range. Sample 13 now starts and reads 0.32 mV of offset and 0.55 mV of common mode (schematic, 20 samples at ss_cold).
     - The offset testbench at every corner, whose bias and steadiness checks fail a sample that does not start or oscillates, and its run at the five crossings (Crossings).

The figures of R28 to R31 come from the whole run of the previous landing, with one device a finger in the extracted ota. With the fingers of each device joined, each device takes one mismatch draw for its whole area, so the samples are new draws: ``signoff run signoff/comtrah.toml`` now gives an output offset of -2.73 to 5.61 mV at tt, -2.67 to 5.42 mV at ss_cold and -2.93 to 6.01 mV at ff_hot (sigma 2.5 to 2.8 mV over 10 samples), an output common mode of -0.80 to 1.26, -0.66 to 1.73 and -1.44 to 0.88 mV, and noise_uv of 190.9, 178.2 and 221.7 uV.

The changes for these findings depart from the plan in the source of vbcm (a buffer from cmfb instead of a replica branch) and the boost_n current sinks. They were checked by the runs above and by the crossing runs, and they have not been given a review by reviewers outside this work.
