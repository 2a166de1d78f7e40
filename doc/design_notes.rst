Design notes
============

Each entry is a failure met while the circuit was brought up and then closed over corners, mismatch and layout, with its cause and the fix that is now in the design. Figures are schematic simulations unless they say that ota was extracted. A figure names the testbench and corner that showed it. Figures of the OTA and the input switch from before the cells were joined came from scratch decks around a single block (the OTA with an ideal 20 uA into each bias replica, the switch driven through 100 ohm onto 1 pF), which are not kept in the repository, and they describe cells that have since changed.

Where the design departs from the plan
--------------------------------------

The plan (the architecture and its review) was followed except in the points below, each of which a simulation showed wrong or incomplete.

* **Input switch devices and sizing.** The plan makes S1 of LVT devices sized for equal Ron at vcm and vcm + 0.25 V. Sized that way (NMOS L 0.5 um, Wp = 2 Wn), a tracking transient of both sides through 100 ohm onto 1 pF at -1 dBFS and 19.06 MHz gave HD3 of -66 dBc at tt and -60 dBc at ss_cold, against the -69 dBc allocation, because the Ron(v) rule leaves out the signal-dependent channel charge. The first cut (L 0.35 um for both devices and Wp = 1.25 Wn, from a grid of 87 sizings) cancelled the channel charge against Ron(v) at vcm, but only there. At 1.71 V and 0 C the body effect cuts off the LVT NMOS near 1.05 V while the LVT PMOS, with its n-well at VDD, is still weak, so the Ron of an LVT pair peaks near 1.0 V (108 ohm for the first cut, against 27 ohm at 0.5 V). An input common mode 0.1 V away from vcm moves the swing onto the slope or across the peak of that curve. A grid of 18 LVT sizings (Wn 44 to 120 um, Wp/Wn 1.25 to 4, NMOS L 0.15 and 0.35 um) left the tracking HD3 at ss_cold with the input at vcm + 0.1 V between 49 and 56 dB below the fundamental. S1 is therefore a native nfet_03v3_nvt (48 um by 0.5 um) beside a pfet_01v8_lvt (16 um by 0.35 um). The native device has a threshold near 0 V and a small body effect, so Ron stays between 43 and 59 ohm from vcm - 0.25 V to vcm + 0.25 V at the three corners, and the PMOS only trims the top of the range. A grid of 36 such sizings gave a worst tracking HD3 or HD5 of 70 to 86 dB below the fundamental over the three corners and the three input common modes, and the chosen one reads 84.9 dB. A PMOS of 24 um, tried first, gave 83.2 dB of sfdr at tt with the input at vcm - 0.1 V, against 86.2 dB with the first cut, because it raises the HD3 at the bottom of the range. At 16 um the HD3 at tt is the same at both ends of the range. The grids were scratch decks of the tracking circuit of the switch design run. In hold the native gate sits 0.5 V or more below both terminals, but the device still conducts up to 21 nA at ff_hot with the input at vcm - 0.35 V. That current flows into node s, which the OTA drives in hold, so it does not move the held charge. The native device is a 3.3 V device with its own implant, which the layout of tg_in must allow for.
* **CMFB sampling capacitors.** Cs,cm is 100 fF per side, not 50 fF. With 50 fF the SC CMFB removes a fifth of its error each cycle, and a bench warm-up of 16 cycles from an initial condition set for tt left 5 to 11 mV of common-mode error at ss_cold and ff_hot. 100 fF removes about a third each cycle. Cs,cm loads the outputs only in track.
* **CMFB reference.** The SC CMFB stores vcm - vbcm, and it has no loop gain on the gap between vbcm and the sink gate that the OTA needs, so that gap is the output common-mode error in hold. vbcm is now driven from cmfb by a unity-gain buffer inside ota (MB1 to MB5, a five-transistor amplifier with its output on its inverting input, and C1 of 1 pF on vbcm). In steady state cmfb is the sink gate that the OTA needs, so the buffer closes the gap, and only the buffer's own offset remains. The plan's replica of one OTA branch, last built at half scale inside ota (M11, M15 to M19, M22 to M24), left a gap with a sigma of 2.21 mV at tt (cm_gap), and its cascodes hung on the boost_n outputs, which gave the OTA a second state (see Start-up and the second state). The buffer's input pair is LVT, 40 um by 4 um, and its load LVT, 16 um by 8 um, so that the diode node bdio sits near vbcm (0.865, 0.746 and 0.956 V against 0.777, 0.777 and 0.781 V at tt, ss_cold and ff_hot, read 1.19 us into a copy of the offset testbench without mismatch on the schematic, which is not kept) and the buffer's systematic offset stays under 1 mV.
* **Tail current.** The plan biases the tail from vbt. In hold the summing nodes sit at vcm - beta (vin_cm - vcm), and at ss_cold with vin_cm = vcm + 0.1 V the tail is left 145 mV of Vds, where its current fell 4 % to 6 %. The sinks then need a different gate in hold than in track, and the sink-gate capacitance on cmfb (about the size of Cc) passes that difference to the output common mode, which stopped settle and sfdr at the 5 mV check (6.0 to 8.1 mV). A longer tail (L 1 um) cut the DC change to 2.75 % but not the error. The tail gate now comes from a flipped voltage follower inside ota: an eighth-tail copy M14 whose drain rtail is held at the tail level by input devices on the summing nodes (M12, M13), fed from fold-source fingers (M20) through a cascode (M21). The loop sets tgate for that current at the tail's own Vds, so the tail current moves by 0.16 % for x from vcm - 0.09 V to vcm + 0.09 V (cm_gap), and vbt is gone. The sink current is now a difference of two PMOS currents from vbp.
* **Booster CMFB range.** The booster CMFB pairs steered 15 uA. In mismatch, vbp and the booster's own devices moved its current balance past that range in some samples: the boost_p pair ran at 0.7 of 16 uA, the PMOS cascode gates rose by 190 mV, the fold sources were left 0.14 V of Vsd, and the common-mode gap reached -8.4 mV (cm_gap, tt, sample 1). Each booster CMFB pair now steers about 30 uA, centred, and the booster tails were raised by the same amount so the input pairs keep their current.
* **Sinks.** The sinks are 48 um at L 0.5 um (gm/Id 11, 3.6 mS against the input pair's 5.7 mS at tt), not the plan's devices of more gm than the input pair, because at 124 um (gm/Id 15, 5.0 mS) they set 30 % of the hold noise. Narrower sinks at gm/Id 7.6 (24 um) cut their share further but left a common-mode gap spread of 3.1 mV over 20 samples (see Noise), so the width is a compromise between the noise and the output common mode in mismatch. The fold sources keep L 0.35 um for the fold-node pole.
* **CMFB switches.** The eight CMFB transmission gates are at least size (0.42 um NMOS and PMOS). At the first cut's sizes their channel charge lifted the output common mode by about 4 mV at tt and ss_cold. At least size the offset is about +2 mV at tt and ss_cold and near 0 at ff_hot.
* **Booster bandwidth on the extracted core.** With ota extracted, the 50 fF of wiring on each booster output and the replica cascodes on the same nets cut the booster unity-gain frequencies to about 210 MHz, and boost_p_low read 1.05 at ff_hot (loop). The booster input pairs are three times wider and their currents higher (boost_n 120 uA, boost_p 110 uA in the tail). The boosters' own differential phase margins are now judged by the rows boost_n_pm and boost_p_pm (see PMOS cascodes and boost_p).
* **Summing-node reset.** S3 resets x to vcm in track, not to the OTA output, and a new switch S4 (tg_out) shorts the two outputs in track. With S3 across x and the output, the OTA's unity-gain noise was frozen on x when S3 opened and reached the held sample multiplied by 1/beta: the track term read 278 uV at tt against 244 uV in hold (noise, schematic of the former OTA). Reset to vcm, the term is the kT/C of S3 on Cs and Cx and the sampled noise of S1 and the source, 90 uV at tt (noise of ``signoff run signoff/comtrah.toml``, ota extracted). The offset of the OTA is no longer stored, so it reaches the output as about Vos/beta, and sfdr prints the output offset (offset_mv) of each mismatch sample. Without S4 the OTA has no feedback in track and rails on its offset. S4 is small (3 um NMOS, 2 um PMOS), because a few kohm hold the outputs together against the OTA's output resistance, and a small switch injects little charge when it opens.
* **Input pair and feedback factor.** The input pair is 120 um by 0.15 um (gm/Id 22), not 120 um by 0.5 um. The long pair and the replica input devices put about 0.55 pF on each summing node, and the feedback factor read 0.50 to 0.53 on the extracted core (0.9 in the plan). It was 0.778, 0.801 and 0.753 at tt, ss_cold and ff_hot on the extracted core (ota_ac) with the replica, whose copies M22 and M23 of the input pair sat on the summing nodes, and it is 0.808, 0.828 and 0.785 with the buffer, with 17 fF of wiring on each input (make cap-split). A pair of 160 um gave 0.763 on the schematic at tt, and 0.15 um is the kit's shortest length.
* **Noise-bandwidth load.** A differential load of about 0.44 pF sits across the outputs (two 10.5 um MIM squares turned opposite ways in spice/comtrah.spice), which the plan does not have. It narrows the hold loop's noise bandwidth and lowers the closed-loop bandwidth. The closed-loop bandwidth is 245 MHz at tt (loop), and settle reads 0.032, 0.086 and 0.052 mV at tt, ss_cold and ff_hot against 0.49 mV (settle of ``signoff run signoff/comtrah.toml``, ota extracted). At 0.26 pF, its first size, it cut hold_uv from 212 to 173 uV at tt (noise, ota schematic). The step to 0.36 pF was taken for boost_p (see PMOS cascodes and boost_p). The last step, from 9.5 um to 10.5 um squares, was taken when the buffer raised the feedback factor: with the closed-loop bandwidth up by about 4 %, boost_p_low read 0.984 at the crossing ss_cold_rc_low (make crossings, with 9.5 um squares), and with 10.5 um squares it reads 1.030 there and 1.082 at ff_hot, where loop_pm reads 63.3 degrees (``signoff sim crossings/comtrah_crossings.toml loop --corner ss_cold_rc_low`` and ``signoff sim signoff/comtrah.toml loop --corner ff_hot``, ota extracted, with 10 um squares between, at 1.006 and 1.064).
* **NMOS cascodes.** The main NMOS cascodes M7 and M8 are LVT. At the same gate level from boost_n their lower Vgs lifts the sink drains, which the sinks at low gm/Id need for their larger Vdsat.
* **PMOS cascodes and boost_p.** M5 and M6 are 150 um by 0.4 um, not 87.5 um by 0.35 um. boost_p drives their gates, and the larger gate load lowers its unity-gain frequency against its internal poles. At 150 um by 0.35 um its phase margin rose from 35 to 37 degrees to 45.1 to 46.0 degrees on the extracted core, but it read 44.9 and 45.0 degrees at the crossings ss_hot_1v71 and ff_hot_rc_high, and boost_p_low, which falls with the same change, read 1.02 at ss_cold_rc_low (loop). L 0.4 um adds gate load, and the larger differential load lowers the closed-loop bandwidth that boost_p_low compares with, so both margins rose together (boost_p_pm 46.1 to 48.6 degrees and boost_p_low 1.04 to 1.18 over the corners and those crossings). The longer cascodes also have a higher threshold, which lifted their Vds - Vdsat at ss_hot_1v71 from 19.1 to 50.3 mV.
* **Trim range.** The trim spans -31 % to +50 % in current at tt, not -35 % to +45 %, because with equal resistor units and a current that goes as 1/Rb^2 a largest step of 7 % and a low end of -35 % cannot both hold. The unit was sized for the step. No sample of the 60 in the trim run needed an end code.
* **Trim pins.** trim[3:0] is four separate pins in the bias schematic, because xschem writes a bus pin with commas, which a SPICE reader takes as one port.
* **Worst headroom case.** The least tail margin at ss_cold occurs with x at vcm - 0.1 V, not at vin_cm = vcm + 0.1 V as the plan assumed. ota_op runs both. The input devices of the tail copy run at a lower Vds than the input pair, and at L 0.15 um the pair's DIBL lowers its Vgs, so rtail sits below the tail node. M12 and M13 therefore run at half the pair's current density, and the tail and its copies are wide (M0 480 um) for a low Vdsat. The least Vds - Vdsat at ss_cold is 53.5 mV (ota_op, schematic).
* **Model terms.** The plan's model fits tracking from a run of S1 in track, a quadratic pedestal from a slow ramp, and a single-pole residual with a slew limit from steps. On the extracted core that model read 5.9 dB above the transistors' SFDR at tt, and the model now reads its tracking at the p1a edge of a sampled sine and carries the residual of that sine's holds (see Model).
* **Model fault.** The plan names S3 clocked by p1 as the fault that moves the model's figure. It moves the transistors' SFDR at tt only from 80.26 to 80.50 dB, so it can't fail model_sfdr, and it is not kept. The fault is the n-side S1 instantiated as the feedback switch cell (see Model).
* **Booster loads.** The gate capacitors MC1 and MC2 (pfet_01v8_lvt, 18 um by 0.4 um) on the boost_p outputs and MC3 and MC4 (nfet_01v8_lvt, 10 um by 0.15 um) on the boost_n outputs take the place of the gate load that the replica cascodes M15 to M18 put on those nets. Without them the boosters' unity-gain frequencies rose from 392 to 521 MHz (boost_p) and from 1026 to 1300 MHz (boost_n) at tt on the schematic, closer to their own poles, and on the extracted core boost_p_pm read 37.2, 38.3 and 36.6 degrees and boost_n_pm 44.6 degrees at ss_cold (loop). With them the schematic reads 391 MHz and 55.0 degrees for boost_p and 1018 MHz and 50.1 degrees for boost_n at tt, as before the buffer.
* **boost_n current sinks.** M3 and M4 of boost_n are 12 um wide, not 13.2 um, so they sink 60 uA, 6 uA less than half the input pair and the output branch. The booster's CMFB pairs then steer near the middle of their range, and boost_n pulls its outputs back from the floor after the supply ramp (see Start-up and the second state).
* **Testbench warm-up.** The transient testbenches run 16 warm-up cycles, not 32, with cmfb and the outputs started from initial conditions near their steady levels (cmfb at 0.82 V, the sink bias of the three corners within 10 mV). That halves the run time, and the common-mode check before measuring still holds every run to 5 mV (20 mV in feedthrough). The offset testbench alone starts from a supply ramp with no initial condition, because it judges the start-up as well.

OTA and boosters
----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Booster common-mode phase margin of 25 and 32 degrees (loop, tt)
     - The booster CMFB returned through a diode mirror, whose pole sat near 100 MHz.
     - The CMFB pair current is steered straight into the booster input tail, so the loop has no mirror node. The margin is now 81 to 89 degrees.
   * - boost_p output at 0.49 V against a 0.93 V reference, main PMOS cascode in triode (ota_op, tt)
     - The current sources run at a Vds of 0.25 V while their diode replicas ran at 1.1 V, so the mirror ratios were 10 to 17 % off and the booster CMFB ran out of range.
     - The current-source replicas in the bias cell are cascoded to a Vds of 0.25 V, and the booster CMFB tails were re-centred at 15 uA.
   * - boost_n CMFB pair with negative margin at ff_hot (ota_op)
     - An LVT pair with its drain on the low input-tail node.
     - Standard-threshold pair, W 2 um and L 0.5 um.
   * - Tail with 28 mV of Vds - Vdsat at ss_cold with x at vcm - 0.1 V (ota_op)
     - Input pair Vgs of 0.64 V and tail Vdsat of 0.09 V.
     - Input pair widened from 80 to 120 um (gm/Id 17) and tail from 200 to 300 um. The margin is now 52 mV with the ideal bias.
   * - boost_n output 80 mV from its ceiling at ss_cold (ota_op)
     - NMOS cascode gates near 1.15 V.
     - Main NMOS cascode widened from 30 to 52.5 um for a lower Vgs.
   * - Booster PMOS sources with 46 mV of margin at ss_cold (ota_op)
     - Vsd of 0.23 V against a Vdsat of 0.18 V.
     - Booster PMOS cascodes at half the main current density, which gives them 40 mV more Vsd.
   * - Output common mode 14 mV from vcm in hold (settle, tt)
     - The sinks, biased at vbn, carried 18 % more than the fold current less half the tail. The SC CMFB holds the difference between the outputs and cmfb, so any gap between the sink gate and vbn appears at the output.
     - Sink width from 70 to 60 um, which puts the sink gate within 2 mV of vbn at every corner.
   * - Output common mode 5 to 11 mV from vcm at ss_cold and ff_hot after the warm-up (settle)
     - The SC CMFB removed a fifth of its error each cycle from an initial condition that was right only at tt.
     - Cs,cm from 50 to 100 fF and the reference vbcm described above. The error is now within 2 mV at the three corners.
   * - Output common mode 5.6 mV from vcm at tt with the real bias (settle)
     - The sink gate needed for the sink current sat above the CMFB reference.
     - Sink width from 60 to 62 um.
   * - No operating point in the loop deck at ff_hot
     - Gmin and source stepping failed with the bench servos unbounded.
     - The servo on cmfb is limited to the supply range, and the hold fixture sets a nodeset at vdd/2 on x and the outputs.
   * - Tail copy M14 with 44.6 mV of Vds - Vdsat at ss_cold with x at vcm - 0.1 V, once the input pair was 0.15 um long (ota_op)
     - The pair's DIBL at its larger Vds lowers its Vgs against the replica input devices, so rtail sits below the tail node.
     - Tail from 320 to 480 um and M14 from 40 to 60 um for a lower Vdsat, which gives 53.5 mV. M12 and M13 at the pair's own density (20 um) gave 34.7 mV, so they stay at 30 um.
   * - Output common mode 6.1 to 7.1 mV from vcm at ss_cold (settle), once the PMOS cascodes were 150 um
     - The replica cascodes M15 and M16 stayed at 25 um, a third of the new scale, so the replica fold node and the gap between vbcm and the needed sink gate moved (cm_gap 2.35 mV at ss_cold).
     - M15 and M16 at half scale, 37.5 um each, which puts the gap at 0.21 mV.
   * - Output common mode 5.0 to 5.9 mV from vcm at ss_cold at the end of the warm-up (settle)
     - cmfb started at vdd/2 - 0.14 V (0.715 V at ss_cold), but the narrower sinks had moved their bias to 0.81 V, and the SC CMFB removes about a fifth of the error each cycle.
     - cmfb starts at 0.82 V, the sink bias of the three corners within 10 mV, and the error is 1.2 mV at ss_cold.
   * - boost_p differential phase margin of 36 to 40 degrees (loop, schematic)
     - boost_p's unity-gain frequency sat too close to its internal poles, because its load is the gate of the PMOS cascodes.
     - PMOS cascodes from 87.5 to 150 um, which gives 53 degrees on the schematic and 45.1 to 46.0 degrees on the extracted core, where the fold-node wiring slows the booster further, and then L 0.4 um with the larger differential load (see the departures).
   * - PMOS cascode M5 with 18 mV of Vds - Vdsat at ss_hot_1v71 with the outputs at vcm + 0.25 V (ota_op)
     - Its margin is set by the boost_p output level (vcp) plus the cascode's threshold, less the output, and hardly by its width: 62.5, 125 and 150 um gave 17.1, 18.7 and 19.0 mV.
     - L from 0.35 to 0.4 um, whose higher threshold gives 50.3 mV.
   * - boost_p differential phase margin of 36.6 to 38.3 degrees and boost_n's of 44.6 degrees at ss_cold once the vbcm replica was removed (loop, ota extracted)
     - The replica's cascodes M15 to M18 had been part of the load on the booster outputs, so removing them raised the boosters' unity-gain frequencies towards their own poles.
     - Gate capacitors MC1 to MC4 of the size that restores the unity-gain frequencies (see the departures).
   * - Mismatch sample 13 at ss_cold never started: outputs swinging between the rails with a period of three clock cycles (offset testbench, schematic and extracted)
     - A positive loop in large signal through boost_n, the vbcm replica and the SC CMFB, entered when the bias overshoots after the supply ramp (see Start-up and the second state).
     - vbcm from a unity-gain buffer on cmfb, and boost_n's current sinks from 13.2 to 12 um.

Bias
----

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Constant-gm core device M2 with 0.17 V of Vds (trim, tt)
     - A standard pfet_01v8 mirror needs 1.3 to 1.4 V of Vsg at 20 uA.
     - The PMOS mirror of the core uses pfet_01v8_lvt, 48 um by 6 um.
   * - Test copy 1.7 % above the reference (trim, tt)
     - The PMOS copies ran at another Vsd than the diode.
     - The reference is taken at the cascoded NMOS diode that also sets every NMOS copy, the test copy is identical to it, and the PMOS length is 6 um.
   * - Largest trim step of 7.4 % (trim, tt)
     - The resistor unit was too large.
     - Smaller unit. The largest step over 60 mismatch samples is now 6.65 %.
   * - Reference 5 % low at tt under signoff
     - The simulator compatibility mode that signoff sets moves the nfet_01v8 current by about 4 % against a plain ngspice run.
     - Rb re-centred, and every scratch run now uses the same start-up file as signoff.
   * - Untrimmed mismatch sigma of 2.9 % (trim, 20 samples)
     - Reference devices too small.
     - Larger reference devices, which give 1.5 to 2.0 %.
   * - LSB trim switch of 7.4 ohm at ss_cold, above 2 % of its segment
     - Switch width too small at the slow corner.
     - Every trim switch width doubled. The worst is now 1.48 % of its segment.
   * - The bias schematic redrawn as a circuit gave other mismatch figures with the same devices and nets (trim, tt: bias_trim 2.413 % against 2.699 %)
     - The mismatch draws follow the order of the devices in the netlist, and xschem writes the devices in the order they stand in the schematic file.
     - The device lines of bias.sch keep their former order, and trim prints the former figures again. A redrawn cell keeps its device order wherever a testbench runs it with mismatch.

Switches and clock generator
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - S1 HD3 of -60 dBc at ss_cold with the planned sizing (tracking transient)
     - Signal-dependent channel charge, which the Ron ratio does not see.
     - S1 sized by simulated tracking HD3, as described above.
   * - sfdr of 59.4 dB at ss_cold with the input common mode at vcm - 0.1 V, the third harmonic leading (sfdr)
     - S1 tracking HD3 of -59.3 dBc at that common mode (switch design run). The Ron of the LVT pair at ss_cold rises from 27 ohm at 0.5 V to 108 ohm at 1.0 V, and the swing runs up that slope. In a scratch deck of the same circuit with the source resistance cut from 100 ohm to 0.01 ohm the HD3 is still -60.5 dBc, so Ron(v) causes it and not the channel charge through the source. The gate drive does not, because the switch design run with ideal gates gives the same figure as the sfdr testbench.
     - Native NMOS in S1, as described above. sfdr 90.9 dB, S1 HD3 -84.9 dBc.
   * - sfdr of 69.2 dB at ss_cold at vcm, the fifth harmonic leading at -69.2 dBc (sfdr)
     - S1 tracking HD5 of -69.5 dBc (switch design run). The first cut cancelled the HD3 of the same Ron peak at vcm against the channel charge and left its fifth-order term.
     - Native NMOS in S1. sfdr 100.5 dB, S1 HD5 -98.7 dBc.
   * - S1 tracking HD3 of -52.9 dBc at ss_cold with the input common mode at vcm + 0.1 V (switch design run)
     - The swing lies across the Ron peak near 1.0 V.
     - Native NMOS in S1. S1 HD3 -91.7 dBc. sfdr and settle at ss_cold and vcm + 0.1 V still stop at the testbench's 5 mV output common-mode check (6.2 mV in both), which is an OTA matter, so they give no figure yet.
   * - ff_hot run aborted with a negative mobility in the model check
     - nfet_01v8 at L 0.15 um and 6 to 7 um of total width split into two fingers fails the model's parameter check at 70 C.
     - Devices of 7 um or less stay at nf = 1 in clkgen.
   * - p1a to p1 of 0.53 ns and clk to p2 of 1.45 ns (clkgen, tt)
     - Four delay inverters at L 0.35 um in each branch.
     - Two per branch, with their lengths tuned. clk to p2 is now 0.95 ns at tt and 1.18 ns at ss_cold.
   * - p2a rose 60 ps before p2 (clkgen, tt)
     - p2a was taken from a plain early tap.
     - p2a is the AND of the early tap and the first stage of the p2 driver.
   * - Crossing skew of 56 ps between a phase and its complement at ss_cold (clkgen)
     - The complement was made with a pass gate, which is weak at ss.
     - Two matched inverter chains joined by cross-coupled pairs, with final stages sized to their loads. The skew is now 20 ps or less.
   * - Non-overlap of 0.27 ns between p1 falling and p2 rising at ff_hot (clkgen)
     - Hold delay too short.
     - Hold delay inverters at L 0.45 um.

The figures of S1 before and after the change to the native NMOS are below. They were made on the OTA of the first cut, before the tail follower and the replica entered ota, and every one is a schematic simulation made with ``signoff sim signoff/comtrah.toml BENCH --corner CORNER``, with ``--samples 0`` on sfdr, settle and feedthrough, and with ``--at cm_offset=-0.1`` or ``--at cm_offset=0.1`` where the input common mode is moved. The switch design run gives HD3 and HD5 in dB below the fundamental and Ron at vcm - 0.25 V, vcm and vcm + 0.25 V.

.. list-table::
   :header-rows: 1
   :widths: 34 16 25 25

   * - Figure
     - Corner
     - LVT first cut
     - Native NMOS
   * - switch: HD3 at vcm - 0.1 V, vcm, vcm + 0.1 V
     - ss_cold
     - 59.3, 88.4, 52.9 dB
     - 84.9, 95.4, 91.7 dB
   * - switch: HD5 at vcm - 0.1 V, vcm, vcm + 0.1 V
     - ss_cold
     - 81.8, 69.5, 67.9 dB
     - 108.8, 98.7, 100.6 dB
   * - switch: HD3 at vcm - 0.1 V, vcm, vcm + 0.1 V
     - tt
     - 88.3, 83.5, 68.1 dB
     - 91.3, 104.9, 91.1 dB
   * - switch: HD5 at vcm - 0.1 V, vcm, vcm + 0.1 V
     - tt
     - 85.9, 83.8, 80.4 dB
     - 100.9, 112.5, 114.9 dB
   * - switch: HD3 at vcm - 0.1 V, vcm, vcm + 0.1 V
     - ff_hot
     - 104.6, 80.4, 87.0 dB
     - 105.5, 101.3, 94.6 dB
   * - switch: HD5 at vcm - 0.1 V, vcm, vcm + 0.1 V
     - ff_hot
     - 121.3, 106.3, 86.7 dB
     - 117.2, 114.4, 112.6 dB
   * - switch: Ron at vcm - 0.25 V, vcm, vcm + 0.25 V
     - ss_cold
     - 33.3, 68.0, 95.7 ohm
     - 42.6, 48.9, 58.7 ohm
   * - switch: Ron at vcm - 0.25 V, vcm, vcm + 0.25 V
     - tt
     - 30.0, 44.4, 71.9 ohm
     - 43.2, 47.6, 54.4 ohm
   * - sfdr at vcm - 0.1 V
     - ss_cold
     - 59.4 dB (bin 55, third)
     - 90.9 dB (bin 55)
   * - sfdr at vcm
     - ss_cold
     - 69.2 dB (bin 49, fifth)
     - 100.5 dB (bin 55)
   * - sfdr at vcm
     - tt
     - 82.7 dB (bin 55)
     - 96.2 dB (bin 55)
   * - sfdr at vcm
     - ff_hot
     - 80.3 dB (bin 55)
     - 104.1 dB (bin 55)
   * - sfdr at vcm - 0.1 V
     - tt
     - 86.2 dB (bin 55)
     - 87.3 dB (bin 55)
   * - sfdr and settle at vcm - 0.1 V
     - ff_hot
     - stop at the 5 mV output common-mode check (-8.1 mV in both)
     - stop at the same check (-5.4 mV in sfdr, -5.7 mV in settle)
   * - output common mode at the start of the sfdr record, at vcm
     - ss_cold, tt, ff_hot
     - 1.3, 1.3, -4.3 mV
     - 1.2, 1.7, -2.2 mV
   * - settle: error 10 ns into hold
     - ss_cold
     - 0.122 mV
     - 0.096 mV
   * - settle: error 10 ns into hold
     - tt
     - 0.0041 mV
     - 0.0084 mV
   * - settle: error 10 ns into hold
     - ff_hot
     - 0.0007 mV
     - 0.0038 mV
   * - feedthrough
     - ss_cold
     - -78.8 dB
     - -78.9 dB
   * - feedthrough
     - tt
     - -77.5 dB
     - -77.6 dB
   * - feedthrough
     - ff_hot
     - -76.8 dB
     - -77.0 dB

The smaller S1 loads node s and the clock lines less. With it, clkgen gives clk to p2 of 0.95 ns at tt, 1.18 ns at ss_cold and 0.81 ns at ff_hot with 16 ps or less of skew, and loop gives a phase margin of 88.3 degrees at ss_cold.

S1 also moves the output common mode (see the table), by +0.4 mV at tt and +2.2 mV at ff_hot. On the OTA of the first cut, sfdr and settle at ff_hot with the input at vcm - 0.1 V stopped at the testbench's 5 mV check with either switch, as sfdr and settle at ss_cold did with the input at vcm + 0.1 V. With the tail follower and the replica inside ota (see the departures from the plan) the output common mode in those runs is within 1.1 mV of vcm (settle, ota schematic and extracted).

feedthrough does not run with ``--at cm_offset=-0.1`` at ff_hot with either switch, because its check on the summing nodes allows 50 mV from vcm and in hold those nodes move by about beta times the input common-mode offset (80.6 mV with the first cut, 85.1 mV with the native NMOS).

Testbenches
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The settle, sfdr and feedthrough decks printed no figure
     - Their measures used parameter names inside the control section, where ngspice does not expand them.
     - The measurement windows are passed with ``.csparam``.
   * - Settle run of 178 s of CPU at tt against a 1 minute target
     - 32 warm-up cycles from an operating point that leaves cmfb far off, with a 20 ps step limit.
     - cmfb starts from an initial condition near the sink bias, the warm-up is 16 cycles, and the step limit is 50 ps. The run now takes about 60 s.
   * - The bias-line loads of the startup and trim testbenches (0.9 pF on vbp) understated the OTA as it now is
     - They were estimated for the first cut, before the replica, the tail follower and the wider boosters joined vbp and vcp.
     - Loads recomputed from the gate area on each line (1.7 pF on vbp, 0.3 pF on vbn and vcp, 0.05 pF on vcn). startup reads the same at the three corners (0 us, residual 0.0017 % to 0.098 %).
   * - make held-clock stopped with a rejected patch
     - The planted patch still had the input lines of the testbench from before the input common mode became the parameter vin_cm.
     - The patch is written against the present testbench. The held-clock run stops with the output common mode 164 mV and the summing nodes 141 mV from vcm (tt, ota extracted).
   * - The feedthrough testbench measured a plausible figure with its clock held low from the start (make held-clock)
     - The initial conditions that shorten the warm-up put the outputs at vcm, so the common-mode and rail checks passed without any track phase.
     - The testbench also checks that the held output equals the input at the last clock fall within 50 mV, which fails when nothing was tracked.
   * - ota_op printed no figure once the testbenches picked their own trim code
     - The trim search left its last operating-point plot current, so the running minimums that ota_op makes with ``let`` were lost at its first reset.
     - The trim search ends by returning to the constant plot, where vectors made afterwards survive every later analysis.
   * - noise printed no figure
     - The input source of the noise analysis had no AC value, and the integrated-noise plot was read by a fixed name that ngspice numbers differently after earlier analyses.
     - The input source is given an AC magnitude, the integrated noise is read from the current plot, and the temperature for kT/C is carried in a variable.
   * - startup met with the start-up device disconnected (a planted patch, tt)
     - The 1 % band was drawn around the run's own final current, which for a bias that never started is a few pA and flat.
     - The testbench picks its code at 27 C like every other, and a final current outside 12 to 29 uA reads as not started (10 us). The patch is kept as the fault startup_disconnected.
   * - ota_op and cm_gap stopped with "no such device" once ota was extracted
     - The extraction renumbers the devices, so @m.xdut.xm0 no longer exists.
     - Both design runs take --schematic (make design-runs).
   * - Start-up time read as 9.5 us for a 10 us supply ramp
     - The deck counted from the start of the ramp, where the supply is still far below its range.
     - The start-up time counts from the end of the ramp and reads 0 when the current settled while the supply was still rising.
   * - The offset testbench stopped every sample at its steadiness check with 48 cycles (schematic, ss_cold)
     - The bias overshoots to about 44 uA after the supply ramp and settles over about 1.5 us, and the output common mode followed it by about 0.15 mV a hold in the last holds.
     - 64 cycles. The common mode then moves by 0.19 to 0.29 mV over the last 8 holds (20 samples at ss_cold), inside the 0.5 mV check.
   * - noise printed no figure once its title was two lines long
     - ngspice takes only the first line of a deck as its title and read the second as an element.
     - A one-line title.
   * - .ci/run failed in seconds on the planted layout fault of signoff/ota.toml (commit 98f17e5, fresh clone): "the fault's build failed, which is no catch"
     - The fault builds with ``make layout``, and the joined-finger netlist had joined that target. Its ``signoff extract`` runs the layout-versus-schematic match first, which refuses the faulted layout.
     - The joined-finger netlist has its own target, ``make extracted``, which the targets that run signoff/comtrah.toml need and ``make layout`` does not. The next .ci/run passed.
   * - feedthrough's measurement stopped with "a sampling instant lies outside the waveform" once its record was 500 ns (tt, ss_cold and ff_hot)
     - The 50 ps grid from the start of the record to its last point came out one point long in floating point.
     - The grid is cut at the record's last point.
   * - The model bench found 39 of the 40 p1a falls of its tracking record (ss_cold, the record of two tones)
     - The record's window ended at the last clock fall, and p1a falls 0.3 ns after it.
     - The window ends 5 ns after the last clock fall.
   * - The model bench stopped with "no data saved for Noise analysis" (model, tt)
     - Its hold deck saved a few node voltages before the noise analysis, and ngspice then keeps no noise data.
     - The model bench runs the ota_ac and noise testbenches themselves, as it runs the sfdr testbench, and ota_ac also prints the feedback factor beta that the model's static gain needs.

Run time
--------

CI took 43.7 to 56.6 minutes of wall time on 8 cores, against 30. Each change below was checked against the figure that it could move. The sfdr figures come from the sfdr testbench's deck as the last whole ``signoff run`` before these changes wrote it (ota extracted), rerun by hand with signoff's .spiceinit, and the others from ``signoff sim``. "Against" compares with that run.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Change
     - Check
     - Outcome
   * - Parallel fingers of the extracted ota joined into one device each (layout/merge_fingers.py, 321 fingers as 83 devices), with drain and source areas summed side by side and every wiring capacitor kept
     - sfdr at tt: 92.56 dB against 91.08 dB, third harmonic -92.6 against -91.1 dBc. At ss_cold: 79.89 against 79.84 dB. Power 3.616 mW at tt either way, and 0.35 % higher at ss_cold, where the kit's corner shift of the threshold depends on w, which is now the device's total
     - Kept. 206 s of CPU at tt against 434 s. A joined device takes one mismatch draw for its whole area, so the mismatch samples are new draws of the same statistics
   * - Step limit of the sfdr transient 250 ps, or none, or reltol of 1e-3
     - At tt the third harmonic read -87.9 dBc (250 ps), -97.0 dBc with the fifth at -81.2 dBc (no limit), and -86.3 dBc (1e-3), against -91.1 dBc. A 50 ps limit read -91.1 dBc and reltol 1e-5 -91.6 dBc, and at ss_cold 50 ps read -80.5 against -79.8 dBc
     - 100 ps and 1e-4 kept. The transistors' figure is good to about 0.7 dB, which the 3 dB of model_sfdr has to allow for
   * - Warm-up of 8 holds instead of 16 in the sfdr, settle, feedthrough and model block runs
     - The common mode at the start of the record was 4.3 to 11.2 mV from vcm over the three corners, past the testbenches' 5 mV check, although the sfdr figures of windows starting at hold 8 and hold 16 of one run agree within 0.4 dB
     - 16 kept
   * - Feedthrough record of 500 ns instead of 1 us
     - ft_db of -82.52, -85.14 and -81.12 dB against -82.52, -85.06 and -81.15 dB at tt, ss_cold and ff_hot
     - Kept
   * - Offset testbench with fewer than 64 cycles, and a step limit of 1 ns instead of 250 ps
     - The output common mode is still moving by 0.02 to 0.03 mV a cycle at cycle 64, and at 56 cycles the spread over the last 8 holds (0.61 mV) fails the 0.5 mV check. With 1 ns every one of the 30 samples stays within 0.024 mV of its figure (a copy of the testbench that also prints every hold's read, on the netlist before the fingers were joined, 10 samples at each corner)
     - 64 cycles kept, 1 ns step. common_mv is 0.2 to 0.3 mV short of its settled value, well inside its 4 mV limit
   * - Model block runs in turn before the comparison
     - Four ngspice runs side by side (tracking, steps, ota_ac, noise) beside the sfdr transient, three at a time
     - The model bench's wall time is that of the sfdr transient and Icarus, which also bounds the fault reruns after the rows

Layout
------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - vdd and vss shorted through the substrate (signoff extract of ota)
     - The tap strips of the NMOS rows were drawn as n-taps in n-well and those of the PMOS rows as p-taps.
     - Each row's tap type follows its devices.
   * - Four extra nfet_01v8 and unmatched nets in the NMOS cascode row (signoff extract)
     - The kit's generator interleaves the gate contacts of multi-finger devices shorter than 0.26 um, so the two-finger dummies of the 0.15 um cascodes were not shorted.
     - Dummies and fingers of devices shorter than 0.26 um are single fingers.
   * - vdd lacks two source and drain terminals of boost_n (signoff extract)
     - The vdd track of the NMOS cascode row had a trunk of its own, not joined to the vdd trunk.
     - Source and drain tracks on a supply join that supply's trunk.
   * - N-diffusion and p-diffusion more than 15 um from a tap, LU.2 and LU.3 (drc)
     - Rows with many tracks had a tap strip only below them.
     - A second tap strip above every row.
   * - N-well spacing under 1.27 um between PMOS rows (drc)
     - The n-wells of the tap strips and of the devices were separate shapes a few tenths of a micron apart.
     - The vdd well covers the whole height of a PMOS row wherever no other well lies.
   * - Local interconnect spacing between the input pair's guard ring and a tap strip (drc)
     - The top side of the ring overlapped the tap strip above the pair.
     - The ring clears the strip.
   * - N-wells left from an earlier run of the layout script (drc)
     - Magic loaded the old ota.mag and drew over it.
     - The script deletes its old views before it draws.
   * - Layout and schematic of ota differ after the tail-gate replica and the wider sinks entered the schematic (lvs, signoff/ota.toml)
     - The script still drew the tail and M14 on vbt, M12 and M13 into rfold, the sinks and M19 in 6.2 um fingers, the old booster sizes and no M20 to M24.
     - The device table and rows follow the schematic, and the vbt pin is gone.
   * - P-diffusion more than 15 um from an n-tap, LU.3 (drc, signoff/ota.toml), once the boost_n input pair grew to six fingers a side
     - The pair sits in the well of its own tail, which had a well tap at one end only.
     - A second well tap at the other end of the pair.

Start-up and the second state
-----------------------------

The offset testbench (benches/offset.sp) starts the whole track-and-hold from a supply ramp of 200 ns with no initial condition on any node, with vcm, both inputs and the clock following the supply. It runs 64 clock cycles with zero differential input and reads the output offset and common mode 10 ns into each of the last 8 holds. A bias current outside 12 to 29 uA, or a held output that moves by more than 0.5 mV over those holds, stops it with an error, so a sample that does not start or that oscillates gives no figure and fails both rows.

Before this change, mismatch sample 13 at ss_cold never reached a working state, on the schematic as on the extracted core. A copy of the testbench that saved more nodes, run on the schematic of that circuit (the previous landing), shows the mechanism. When the bias starts, its current overshoots to 44.5 uA (against 17 uA at the end of the run) for a few hundred ns. The fold sources then pull the outputs up, the sinks go into triode, and the sink drains fall to 0 V. boost_n senses the sinks and drives its outputs gnp and gnn to the floor, which cuts off the NMOS cascodes. The vbcm replica hung its own cascodes on gnp and gnn, so its NMOS side was cut off too, and vbcm rose to 1.63 V. The SC CMFB copies vcm - vbcm onto its capacitors, so cmfb rose to between 1.2 and 1.7 V and drove the sinks still harder, which held the sink drains low. The loop through boost_n, the replica and the CMFB is positive in large signal, so the circuit never left it. The output common mode swung between -0.64 V and +0.70 V with a period of three clock cycles for the rest of the run. The other 19 samples started, because there boost_n came back before vbcm had moved far.

Two changes remove the second state. vbcm is driven from cmfb by a unity-gain buffer (see the departures), so it no longer depends on the booster outputs, and the loop is gone. boost_n's current sinks M3 and M4 are 12 um instead of 13.2 um, so its CMFB pairs steer near the middle of their range and pull gnp and gnn back from the floor. With both, sample 13 starts like the others, with gnp and gnn above 0.84 V from the end of the ramp, and reads 0.32 mV of offset and 0.55 mV of common mode (``signoff sim signoff/comtrah.toml offset --corner ss_cold --schematic --samples 20``, which reads -7.43 to 2.64 mV and -1.08 to 2.19 mV over its 20 samples). The bias still overshoots to 43 uA and returns to its final value over about 1.5 us. That sets the 64 cycles of the testbench. At the start of the run every supply is at 0 V, where ngspice finds the operating point only by its transient fallback, which signoff notes for this testbench.

Output offset
-------------

x is reset to vcm in track, so the OTA's offset is not stored, and it reaches the output as Vos/beta. The budget by device comes from ``make offset-budget``. It runs the noise testbench's hold fixture on the schematic without mismatch, shifts the threshold of each device of ota by 1 mV, and reads the change in the difference between the summing nodes that the fixture's servo needs to hold the output difference at zero. Each device's share is that sensitivity times its threshold sigma from the kit's mismatch coefficients (3.356, 5.456, 5.856 and 10.89 mV um for nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt), and the output share is the input share divided by beta. The table gives the output share of each pair. Pairs under 0.05 mV are left out, and the buffer's devices move only the common mode.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Pair
     - Sensitivity at tt
     - tt (mV)
     - ss_cold (mV)
   * - input pair M1, M2 (nfet_01v8_lvt, 120 um by 0.15 um)
     - 0.969
     - 2.14
     - 2.10
   * - fold sources M3, M4 (pfet_01v8, 180 um by 0.35 um)
     - 0.977
     - 1.24
     - 1.34
   * - sinks M9, M10 (nfet_01v8, 48 um by 0.5 um)
     - 0.636
     - 0.75
     - 0.81
   * - boost_p current sources M3, M4
     - 0.082
     - 0.33
     - 0.29
   * - boost_p input pair M1, M2
     - 0.103
     - 0.32
     - 0.28
   * - boost_p current sinks M9, M10
     - 0.038
     - 0.15
     - 0.14
   * - boost_n input pair M1, M2
     - 0.013
     - 0.06
     - 0.07
   * - boost_n current sinks M3, M4
     - 0.020
     - 0.05
     - 0.06
   * - whole ota (beta 0.824 and 0.845)
     -
     - 2.63
     - 2.65

The input pair and the fold sources set most of the offset, because the fold sources carry about the same gm as the input pair. The spread of the offset testbench's samples agrees with the budget: on the schematic the sigma is 2.95 mV at tt and 3.09 mV at ff_hot over 10 samples and 2.94 mV at ss_cold over 20 (``signoff sim signoff/comtrah.toml offset --corner CORNER --schematic --samples N``), and the switches add their charge-injection mismatch to the devices of the table. On the extracted core the rows read a sigma of 2.10, 2.04 and 2.25 mV over their 10 samples at tt, ss_cold and ff_hot (``signoff run signoff/comtrah.toml``), with other draws than the schematic, because the extracted netlist orders its devices differently.

The design review saw the offset roughly double from tt to ss_cold for the same seeds. Neither the devices nor the settled circuit do that. The budget is 2.63 mV at tt and 2.65 mV at ss_cold, and the same 20 seeds of the offset testbench on the circuit of the previous landing read the same offset at tt and at ss_cold to within 0.3 mV in 18 samples, reading at holds 17 to 24 (schematic, the testbench with 24 cycles). The two that differ were the samples that had not reached their working state at ss_cold: sample 13, in the second state above, moved from 0.58 to 4.10 mV over those eight holds, and sample 20 read -2.1 mV against -0.1 mV at tt, with its common mode 56 to 85 mV from vcm. The review's deck (zero input, the ninth hold after the testbenches' initial condition, ota extracted) is not in the repository, so benches/offset_early.sp was written to its description and run on the same circuit of the previous landing (``signoff sim signoff/comtrah.toml offset_early --corner CORNER --samples 20``). It reads -6.04 to 4.13 mV at tt (sigma 3.24 mV) and -5.86 to 4.12 mV at ss_cold (sigma 3.15 mV), every seed within 1.3 mV of its tt figure, with sample 13 again at +691 mV of common mode at ss_cold. The doubling, and the review's spread at tt (sigma 7.4 mV), were therefore not reproduced by any run here, and their cause was not found. What the runs show is that the offset of a sample in its working state does not depend on the corner, and that a sample caught in the second state reads an offset that changes from hold to hold. The offset testbench fails such a sample at its steadiness check.

Output common mode in mismatch
------------------------------

With mismatch, the output common mode moves by a few mV from sample to sample, because the SC CMFB holds the difference between the outputs and the sink gates, so any mismatch between the sinks, the fold sources, the tail and the devices that make vbcm appears at the output. A sample that ends more than 5 mV from vcm stops at the testbench's check and gives no SFDR. The three recorded attempts at sfdr_mismatch, each a run of the sfdr testbench at tt with its 5 samples (``signoff sim signoff/comtrah.toml sfdr --corner tt``, the third in ``signoff run signoff/comtrah.toml``):

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Attempt
     - Result
   * - vbcm branch in the bias cell at 1/30 of the OTA, single fingers
     - 2 of 5 samples stop at the check (7.3 and 7.5 mV).
   * - vbcm branch in the bias cell at 1/6 of the OTA, in fingers of the 1/30 size
     - 1 of 5 stops (5.8 mV). The others read 1.8 to 4.8 mV and 82.3 to 82.9 dB of SFDR. The common-mode error at the three corners without mismatch is +1.4, +1.3 and -3.9 mV (settle).
   * - vbcm replica inside ota at half scale in its own fingers, tail follower, booster CMFB range doubled, sinks widened (ota extracted)
     - Met. The five samples read 79.6 to 83.7 dB, with the output common mode -0.65 to 4.08 mV from vcm. Without mismatch it is 0.13, 0.35 and -1.64 mV at tt, ss_cold and ff_hot (sfdr).

The common-mode design run cm_gap gives the gap between the sink gate that the OTA needs in hold and vbcm, which is the output common-mode error before the CMFB switches inject. With the replica, on the schematic at tt, its 20 samples spread with a sigma of 2.21 mV, from -3.46 to 3.38 mV, and the fold sources and the replica devices were the large terms besides the sinks. With the buffer the gap is the buffer's own offset, -1.42 to 0.22 mV with a sigma of 0.58 mV over the same 20 samples (``signoff sim signoff/comtrah.toml cm_gap --corner tt --schematic --samples 20``). The switches add a few tenths of a mV. The row output_cm now judges the whole output common mode from a supply ramp over 10 samples at every corner.

The buffer took three attempts, each judged by the offset testbench on the schematic (``signoff sim signoff/comtrah.toml offset --corner CORNER --schematic --samples N``). The first two ran on ota's netlist edited by hand, and the ideal buffer of the second was a unity-gain controlled source in place of MB1 to MB5. Those netlists are not kept.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Attempt
     - Result
   * - Tail of 0.5 um at L 0.5 um, load pfet_01v8 of 20 um by 4 um
     - At ss_cold the buffer slewed vbcm at about 0.8 mV/ns after the supply ramp, so vbcm lagged cmfb, the outputs sat near 1.6 V for the first holds, and the common mode was still 50 to 135 mV from vcm in the last holds (samples 1 to 8).
   * - Tail of 4 um, as the bias's own vbn device
     - Every sample started, but the common mode read +1.6 to +2.8 mV over 10 samples at tt, against +0.4 to +0.85 mV with an ideal buffer in its place. The standard PMOS load held its diode node bdio at 0.52 V at tt and 0.43 V at ss_cold, 0.25 to 0.35 V below vbcm, and the buffer's gain of about 200 turned that into a systematic offset of about 1.2 mV.
   * - Load pfet_01v8_lvt of 16 um by 8 um (the buffer as it stands)
     - bdio sits at 0.865, 0.746 and 0.956 V against vbcm at 0.777 to 0.781 V at tt, ss_cold and ff_hot. With the booster loads of the departures in place, the common mode reads -1.27 to 1.92 mV at tt and -2.06 to 1.32 mV at ff_hot over 10 samples, and -1.08 to 2.19 mV over 20 samples at ss_cold. An LVT load of 8 um by 4 um gave the same bias, and the longer one halves the load's threshold mismatch.

Schematics
----------

Every leaf cell but clkgen was redrawn as a circuit diagram in xschem from the size tables that had typed it out, and the tables and their scripts were removed. Each redrawn cell's netlist was compared once with the netlist of its typed-out schematic, by netgen (``netgen -batch lvs`` with the kit's setup file) and by a sorted comparison of the device lines. ota, boost_n, boost_p, cmfb and the four switches match uniquely with no property errors, and their device lines are identical. bias matches uniquely with no property errors, and its device lines are identical once the 28 internal nets that xschem now names are mapped back. ``signoff run signoff/ota.toml`` still ends in SIGNOFF PASS, with lvs of the drawn ota against the redrawn schematics.

Model
-----

The model (model/comtrah.sv) computes each held sample from the input and its slope at the falling clock edge. Its bench fits every parameter at the corner from two short block transients of the track-and-hold with ota extracted and from the ota_ac and noise testbenches, and compares the model's SFDR with that of the sfdr testbench run in the same bench, over 61 cycles in 128 samples or at the tone that ``make model-tone`` sets. No block record is at a comparison's tone. Each entry below is a failure of the model against the transistors, with its cause and fix, oldest first.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The plan's terms read 86.13 dB against the transistors' 80.26 dB at tt (the first form of the model bench, ota extracted). Its fit of tau(v) to 185 ns of continuous tracking left the tracking third harmonic 95 dB below the fundamental.
     - In the clocked circuit each track phase starts from the previous hold, and the OTA, which holds the summing node through S3, has not fully recovered when p1a falls 11 ns later: the settled output of a hold at +0.45 V is 0.05 mV lower after a sample at -0.45 V than after one at +0.45 V (step pairs of the model bench, tt, ota extracted). Over a sampled sine the charge that S3 freezes carries a third harmonic 85 dB below the fundamental at tt, mostly in quadrature, which continuous tracking never shows. That figure came from a scratch deck of the sfdr testbench that also saved the plate voltages (ota extracted), which is not kept.
     - The tracking fit reads the voltage across each Cs at every p1a falling edge of 32 holds of the full-scale 19.06 MHz sine, with the input and its slope at those instants, and fits tau(v) with a static cubic beside it.
   * - A residual fitted from holds after a sample at another level (0.25, 0.5 and 0.9 V away) made the model worse (88.35 dB at tt, 75.90 dB at ss_cold).
     - Most of what the hold keeps of the previous sample is already in the sampled charge, so it was counted twice, and a cubic in the step between samples does not follow its sign change near 0.35 V.
     - That fit now uses only the part that decays within the hold (the residual at 10 ns against the settled value), which comes out below 2 uV. The sampled part is in the tracking fit.
   * - With tracking read at p1a the model still read 84.26, 82.70 and 83.80 dB against 80.26, 79.63 and 81.44 dB.
     - Between p1a and 10 ns into hold the circuit adds a third harmonic of its own: S3 opens while Cs still carries the input's current, the OTA is open until p2, and the hold starts from an output that follows the input slope (33 mV at full-scale slope 0.6 ns after the clock edge, sfdr testbench of ``signoff run`` at tt, ota extracted). Steps out of a still input and the slow ramp don't show it, and a slow ramp's static bow differs from that of a sine's holds (at ss_cold a cubic of 0.77e-3 against -0.45e-3, model bench, ota extracted).
     - The residual of the sampled sine's holds, beyond all other terms, is fitted as (h0 + h2 v^2 + h4 v^4) dv/dt + d1 v + d3 v^3 on the differential input. The model then reads 79.94, 79.57 and 81.37 dB (0.32, 0.06 and 0.06 dB from the transistors).
   * - The model bench stopped at ff_hot on the planted fault s1n_wrong_cell with "the residual does not fall from 5 ns to 8 ns into hold", so the fault's row gave no value there and the fault check failed (faults of ``signoff run signoff/comtrah.toml``, ota extracted).
     - The faulted circuit rings in hold, and one of its two reset steps passed through zero near 5 ns (-71 uV at 5 ns, +942 uV at 8 ns, against -9603 and -351 uV for the other). The fit took the ratio of each hold's residuals and refused any hold whose residual did not fall.
     - The closed-loop time constant comes from the ratio of the mean residual magnitudes over the holds, which falls from 4837 to 646 uV there. tests/test_model_fit.py holds that case and a residual that grows, which the fit still refuses.
   * - A residual of the form dv exp(-(t10 - ts)/tau) overstates a slewing step by dv/vlin.
     - After slewing, the remaining error is vlin, not dv.
     - The model starts the exponential tail from vlin once the slewing ends, and tests/test_model_fit.py checks the third harmonic of a synthetic slew-limited amplifier.
   * - A quadratic pedestal cannot give a differential circuit's third harmonic.
     - The even terms cancel between the halves.
     - The pedestal is a cubic on the differential sample.
   * - S3 clocked by p1 (the plan's model fault) gave 80.50 dB on the transistors at tt, against 80.26 dB (``signoff sim signoff/comtrah.toml model --corner tt`` on a patched copy, ota extracted).
     - The native S1 injects little signal-dependent charge, and the halves cancel the first-order shift of the sampling instant, so giving up bottom-plate sampling costs this design almost nothing.
     - The fault is the n-side S1 instantiated as tg_fb (tests/faults/s1n_wrong_cell.patch). The halves then track through different switches, and the transistors read 56.12, 48.00 and 64.90 dB at tt, ss_cold and ff_hot while the model, which fits one tau(v) to both halves, reads 70.71, 67.11 and 78.82 dB, so model_sfdr reads 14.6, 19.1 and 13.9 dB and the fault is caught at every corner (``signoff run signoff/comtrah.toml``). On the present circuit it reads 12.2, 19.0 and 9.2 dB.

   * - With the terms above unchanged, the model read 4.9 and 6.3 dB off the transistors at 4.06 and 11.56 MHz at tt, and 6.3 and 11.4 dB at ss_cold (design review, R22).
     - The sampled sine of the block transient was the comparison's tone and clock, so the residual of its holds (h0 to d3) was fitted on a quarter of the record it was compared with. Its static part, d3, gave about -91 dBc at every tone at ss_cold, where the transistors read -98.4 dBc at 4.06 MHz.
     - The residual of a moving input is gone. The mechanisms were separated on sfdr runs at 13, 37 and 61 cycles at ss_cold that also saved the plates (design review, R22), and each has its own term fitted from its own record at tones that no comparison uses.
   * - A tracking fit on two tones, 9.1 and 23.3 MHz, per side, left residuals of 100 to 250 uV and put the model 24 dB off at ss_cold (scratch runs of the model bench, warm-up of 8, ota extracted).
     - Each side's plate voltage carries the common-mode kick of vcm from hold to hold, which no term of one side describes. On two tones the tone-dependent gain and phase of the tracking network, which is linear, also landed in the slope terms.
     - The fit is made on the differential sample, where the common mode cancels, with the input's second and third time derivatives fitted beside the terms and left out of the model. The residual then falls to 7.7 uV at ss_cold and 1.8 uV at tt.
   * - A tracking fit on the charge held 10 ns into hold, with one tone above the band, put the model at 85.08 dB against the transistors' 79.56 dB at ss_cold and 19.06 MHz (same scratch runs).
     - The charge in hold holds what S1 tracks and what S3 leaves as it opens, and their slope terms differ. A tone at 23.3 MHz weighted the fit with slopes that no tone in the band reaches.
     - Three tones in the band (5.3, 11.9 and 17.7 MHz, 20 holds each). S1's tracking is read on the top plates while S3 still holds the bottom plates, and what S3 adds is fitted from the charge in hold beyond it.
   * - The model read 14.5 dB above the transistors' third harmonic at ff_hot (model bench with the top plates read 0.3 ns before S3 opens).
     - At ff_hot p1a falls within 0.3 ns of the clock edge, so the top plates were read while the clock generator kicked them. The fit left 27 to 35 uV and took a slope-squared term eight times that at tt.
     - The top plates are read 1 ns before S3 opens, where the fit leaves 0.16 to 2.3 uV at the three corners, and S3's opening has its own term.
   * - model_sfdr at ff_hot moved from 0.40 to 1.55 dB, and the fault's at ss_cold from 11.8 to 28.0 dB, when the unused level source left the tracking run (``signoff run signoff/comtrah.toml``, commits b034484 and 0f04733, ota extracted). The transistor figures did not move.
     - The run's time steps changed, and with them the few microvolts of numerical noise on the 60 holds of the tracking record. The slope terms are small, so their fit follows that noise: at ss_cold f3 moved from -1.6e-20 to -2.8e-20 and the other terms by 0.1 to 2 %.
     - None in this landing. The model's agreement carries a numerical spread of one to two decibels, beside the transistors' own 0.7 dB, inside the 3 dB of model_sfdr. A longer tracking record would narrow it, at the cost of a longer block run.
   * - A first-order tracking equation, dq/dt = (v - q)/tau(v, v - q), integrated over each track phase and fitted with scipy, left 43 uV at ss_cold and read the third harmonic 3 dB low at 19.06 MHz (scratch script on the same records).
     - S1 with the source and the bottom-plate switch is not one pole, and a resistance that follows the drop across S1 misfits the start of each track.
     - Not used. The model keeps the slope polynomial, which fits the same records to 2.3 uV.

Noise
-----

The noise testbench (benches/noise.sp) counts the noise that the held sample carries in two terms. hold_uv is the output noise of the hold configuration, integrated from 1 kHz to 2 THz at the OTA's output pins. track_uv is the output noise of the same fixture switched to track (S1, S3 and S4 closed, S2 and the next stage's switch open), read as (x+ - x-)/beta - (s+ - s-). That is the charge on Cs and Cx when S3 opens, which reaches the output as vout = vs + (x_hold - x_track)/beta, and it holds the sampled noise of S1 and the source. beta is read in the same deck by an AC run of the hold configuration at 1 MHz. noise_uv is the root sum of squares of the two, and the model takes it as its output noise. Both terms are .noise runs of a static circuit, because ngspice has no periodic noise analysis, so the figure is an estimate that leaves out the noise folded by the switching.

The track term cannot fall below the floor of a resistive reset. Whatever the switches, the charge that S3 freezes on Cs and Cx has a variance of at least kT/Cs on each side, and the output takes the difference divided by beta, so the floor is sqrt(2kT/(Cs beta)). The testbench prints that floor at the run's temperature (floor_uv), with Cs read from an AC run of one 22.21 um MIM square at the corner and beta from the run above, prints the .noise figure as track_noise_uv, and takes the larger of the two as track_uv. The .noise figure reads below the floor at every corner, for two reasons that the design review found. A static .noise run integrates the noise of the switch's channel resistance, and the kit's MOS channel noise at Vds = 0 is about 0.84 of 4kT/Ron in power, against 1 for a resistor, so a MOS switch into a capacitor reads about 8 % under kT/C. The noise of the switch RC also extends past the band of the run, which was 20 GHz before and is now 2 THz. The floor is exact only for a switch that opens instantly, so the figure stays an estimate.

The figures below are from ``signoff sim signoff/comtrah.toml noise --corner CORNER``. The former design is the OTA and reset of an earlier landing (S3 from x to the output, input pair of 120 um by 0.5 um, sinks of 124 um) with the testbench of that time, on its schematic, where the track term was the .noise figure alone. The present design is on the extracted core, from the noise runs of ``signoff run signoff/comtrah.toml``.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure (uV)
     - former, tt
     - former, ff_hot
     - now, tt
     - now, ss_cold
     - now, ff_hot
     - limit
   * - hold_uv
     - 243.8
     - 264.7
     - 178.4
     - 171.7
     - 207.4
     -
   * - track_noise_uv
     - 278.5
     - 334.0
     - 91.8
     - 81.1
     - 106.8
     -
   * - floor_uv
     -
     -
     - 101.2
     - 89.9
     - 116.9
     -
   * - track_uv
     - 278.5
     - 334.0
     - 101.2
     - 89.9
     - 116.9
     -
   * - noise_uv
     - 370.1
     - 426.2
     - 205.1
     - 193.8
     - 238.1
     - 250
   * - beta
     - 0.645
     - 0.612
     - 0.810
     - 0.829
     - 0.786
     -

The budget by device comes from the integrated .noise contributions of each device of the noise runs of the previous landing (band to 20 GHz, vbcm replica in place of the buffer, hold_uv 165.7 and 191.3 uV and track_uv 89.6 and 103.3 uV at tt and ff_hot), summed by group. It was not measured again on the present circuit. Each figure is the group's rms share in uV, with its percentage of the term's power in parentheses. Groups under 1 % in every column are left out. The extracted devices were assigned to groups by their nets.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Hold term
     - former, tt
     - former, ff_hot
     - previous, tt
     - previous, ff_hot
   * - sinks
     - 134.7 (30.5 %)
     - 151.0 (32.5 %)
     - 89.1 (28.9 %)
     - 103.0 (29.0 %)
   * - input pair
     - 104.4 (18.3 %)
     - 119.1 (20.2 %)
     - 77.9 (22.1 %)
     - 90.6 (22.4 %)
   * - fold sources
     - 92.6 (14.4 %)
     - 102.7 (15.0 %)
     - 60.8 (13.4 %)
     - 67.5 (12.5 %)
   * - boost_p
     - 59.9 (6.0 %)
     - 63.4 (5.7 %)
     - 53.1 (10.3 %)
     - 69.1 (13.1 %)
   * - boost_n
     - 70.0 (8.2 %)
     - 69.4 (6.9 %)
     - 40.3 (5.9 %)
     - 44.7 (5.5 %)
   * - next stage's switch
     - 65.4 (7.2 %)
     - 68.3 (6.7 %)
     - 40.4 (6.0 %)
     - 44.2 (5.3 %)
   * - S2
     - 67.7 (7.7 %)
     - 69.0 (6.8 %)
     - 38.1 (5.3 %)
     - 39.8 (4.3 %)
   * - NMOS cascodes
     - 51.5 (4.5 %)
     - 48.7 (3.4 %)
     - 35.7 (4.6 %)
     - 39.8 (4.3 %)
   * - PMOS cascodes
     - 42.9 (3.1 %)
     - 43.8 (2.7 %)
     - 30.9 (3.5 %)
     - 36.2 (3.6 %)
   * - whole term
     - 243.8
     - 264.7
     - 165.7
     - 191.3

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Track term
     - former, tt
     - former, ff_hot
     - previous, tt
     - previous, ff_hot
   * - sinks
     - 162.8 (34.2 %)
     - 198.0 (35.2 %)
     - 0.1
     - 0.1
   * - input pair
     - 131.0 (22.1 %)
     - 157.9 (22.4 %)
     - 3.3 (0.1 %)
     - 3.5 (0.1 %)
   * - fold sources
     - 116.1 (17.4 %)
     - 136.0 (16.6 %)
     - 2.5 (0.1 %)
     - 2.5 (0.1 %)
   * - boost_n
     - 86.0 (9.5 %)
     - 103.5 (9.6 %)
     - 0.1
     - 0.1
   * - boost_p
     - 81.0 (8.5 %)
     - 93.9 (7.9 %)
     - 1.9
     - 1.5
   * - S3
     - 42.8 (2.4 %)
     - 48.3 (2.1 %)
     - 73.0 (66.2 %)
     - 81.8 (62.8 %)
   * - source resistors (100 ohm)
     - 40.3 (2.1 %)
     - 45.5 (1.9 %)
     - 50.7 (31.9 %)
     - 60.6 (34.5 %)
   * - PMOS cascodes
     - 40.6 (2.1 %)
     - 53.2 (2.5 %)
     - 1.7
     - 1.7
   * - NMOS cascodes
     - 33.8 (1.5 %)
     - 41.6 (1.6 %)
     - 0.1
     - 0.1
   * - S1
     - 8.8 (0.1 %)
     - 12.2 (0.1 %)
     - 11.1 (1.5 %)
     - 16.4 (2.5 %)
   * - whole term
     - 278.5
     - 334.0
     - 89.6
     - 103.3

With S3 across x and the output, the track term was the OTA's own noise in unity gain, frozen on x and multiplied by 1/beta. With x reset to vcm it is the kT/C of S3 on Cs and Cx and that of S1 and the source on Cs, and the OTA drops out of it. In hold the load devices gave more than half of the noise because they carried more gm than the input pair. The sinks now carry 3.6 mS and the fold sources 5.65 mS against the pair's 5.7 mS at tt (ota_op, schematic), the larger feedback factor lowers the noise gain, and the differential load narrows the noise bandwidth. The fold sources were left as they were, because their length sets the fold-node pole. The sinks are still the largest group. boost_p's share rose on the extracted core, where the wiring of the fold nodes lowers the booster's bandwidth against the loop.

The steps of the redesign, each at tt on the schematic unless it says otherwise: the first cut of this design (pair 120 um by 0.18 um, x reset to vcm) gave 247.5 uV and beta 0.784. A pair of 160 um by 0.15 um with an eighth-tail copy gave 237.7 uV and beta 0.763. Sinks of 24 um gave 230.9 uV, and the differential load 195.3 uV (223.6 uV at ff_hot). The input pair of 120 um then gave 187.9 uV and beta 0.792, but 24 um sinks left the common-mode gap with a sigma of 3.12 mV over 20 samples (-4.37 to 5.59 mV, cm_gap at tt), so a mismatch sample of the sfdr testbench could stop at its 5 mV common-mode check. Sinks of 48 um by 0.5 um gave 195.4 uV and a sigma of 2.20 mV (-3.46 to 3.47 mV), and sinks of 96 um by 1 um gave 201.0 uV, 1.75 mV and a boost_n phase margin of 45.3 degrees at ss_cold (loop). The design keeps 48 um by 0.5 um. The PMOS cascodes at L 0.4 um and the differential load of 0.36 pF, added last for boost_p, took the extracted figure at tt from 196.6 to 188.4 uV.

Open items
----------

Every row of both configurations is met at every corner, the stretch row noise and the rows output_offset and output_cm over their mismatch samples included. The thinnest margins are boost_p_pm at ff_hot (46.0 degrees against 45), boost_p_low at ff_hot (1.08 against 1), which move in opposite directions with boost_p's bandwidth, and loop_pm at ff_hot (63.4 degrees against 60). The model's agreement moves by one to two decibels with the numerical noise of its tracking record (Model). It meets model_sfdr at every tone that was run, but keeps the fifth harmonic near its static level at ss_cold above 15 MHz, where the transistors' falls by 7 dB (datasheet, Model). The offset testbench's common mode is still moving by 0.02 to 0.03 mV a hold when it is read (Run time). The review's doubling of the offset from tt to ss_cold was not reproduced, and its cause is not known (see Output offset). The per-device noise budget was not measured again on this circuit. The crossing cases that miss the plan's headroom are listed in the crossing table. signoff/pending holds the MDAC stage and its logic fault, which are not built yet.
