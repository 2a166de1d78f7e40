Design notes
============

Each entry is a failure met while the first transistor cut was brought up, with its cause and the fix that is now in the design. All figures are schematic simulations. A figure names the testbench and corner that showed it. Figures of the OTA and the input switch from before the cells were joined came from scratch decks around a single block (the OTA with an ideal 20 uA into each bias replica, the switch driven through 100 ohm onto 1 pF), which are not kept in the repository, and they describe cells that have since changed.

Where the design departs from the plan
--------------------------------------

The plan (the architecture and its review) was followed except in the points below, each of which a simulation showed wrong or incomplete.

* **Input switch sizing.** The plan sizes S1 for equal Ron at vcm and vcm + 0.25 V. Sized that way (NMOS L 0.5 um, Wp = 2 Wn), a tracking transient of both sides through 100 ohm onto 1 pF at -1 dBFS and 19.06 MHz gave HD3 of -66 dBc at tt and -60 dBc at ss_cold, against the -69 dBc allocation. The Ron(v) rule leaves out the signal-dependent channel charge of the two devices, which flows through Ron and the source resistance and does not shrink with a wider switch. A grid of 87 sizings at three corners found that L 0.35 um for both devices with Wp = 1.25 Wn cancels the two errors. tg_in now has an HD3 83.5 dB below the fundamental at tt and 88.4 dB at ss_cold (switch design run), with a Ron ratio of 1.62 at tt, so the ratio is no longer the linearity check.
* **CMFB sampling capacitors.** Cs,cm is 100 fF per side, not 50 fF. With 50 fF the SC CMFB removes a fifth of its error each cycle, and a bench warm-up of 16 cycles from an initial condition set for tt left 5 to 11 mV of common-mode error at ss_cold and ff_hot. 100 fF removes about a third each cycle. Cs,cm loads the outputs only in track.
* **CMFB reference.** The SC CMFB stores vcm - vbcm. vbcm comes from a branch in the bias cell that rebuilds the sink current as the OTA makes it (a fold-source replica less a half-tail replica into a sink replica, at 1/6 of the OTA in fingers of the 1/30 size). The sink replica fingers are 25 % wider than 1/30 of a sink, set from the settle runs, because a narrow finger needs more Vgs than the sink fingers and the CMFB switches lift the output common mode by a few mV. The branch was first built at 1/30, where the mismatch of its small devices moved the output common mode of 2 of 5 mismatch samples beyond 5 mV.
* **Trim range.** The trim spans -31 % to +50 % in current at tt, not -35 % to +45 %, because with equal resistor units and a current that goes as 1/Rb^2 a largest step of 7 % and a low end of -35 % cannot both hold. The unit was sized for the step. No sample of the 60 in the trim run needed an end code.
* **Trim pins.** trim[3:0] is four separate pins in the bias schematic, because xschem writes a bus pin with commas, which a SPICE reader takes as one port.
* **Worst headroom case.** The least tail margin at ss_cold occurs with x at vcm - 0.1 V, not at vin_cm = vcm + 0.1 V as the plan assumed. ota_op runs both.
* **Testbench warm-up.** The transient testbenches run 16 warm-up cycles, not 32, with cmfb and the outputs started from initial conditions near their steady levels. That halves the run time, and the common-mode check before measuring still holds every run to 5 mV (20 mV in feedthrough).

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
   * - The feedthrough testbench measured a plausible figure with its clock held low from the start (make held-clock)
     - The initial conditions that shorten the warm-up put the outputs at vcm, so the common-mode and rail checks passed without any track phase.
     - The testbench also checks that the held output equals the input at the last clock fall within 50 mV, which fails when nothing was tracked.
   * - ota_op printed no figure once the testbenches picked their own trim code
     - The trim search left its last operating-point plot current, so the running minimums that ota_op makes with ``let`` were lost at its first reset.
     - The trim search ends by returning to the constant plot, where vectors made afterwards survive every later analysis.
   * - noise printed no figure
     - The input source of the noise analysis had no AC value, and the integrated-noise plot was read by a fixed name that ngspice numbers differently after earlier analyses.
     - The input source is given an AC magnitude, the integrated noise is read from the current plot, and the temperature for kT/C is carried in a variable.
   * - Start-up time read as 9.5 us for a 10 us supply ramp
     - The deck counted from the start of the ramp, where the supply is still far below its range.
     - The start-up time counts from the end of the ramp and reads 0 when the current settled while the supply was still rising.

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

Open misses
-----------

**sfdr_mismatch.** With mismatch, the output common mode at the start of the sfdr record moves by a few mV from sample to sample, because the SC CMFB holds the difference between the outputs and the sink gates, so any mismatch between the sinks, the fold sources, the tail and the devices that make vbcm appears at the output. A sample that ends more than 5 mV from vcm stops at the testbench's check and gives no SFDR. The attempts so far, each a run of ``signoff sim signoff/comtrah.toml sfdr --corner tt`` with its 5 samples:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Attempt
     - Result
   * - vbcm branch at 1/30 of the OTA, single fingers
     - 2 of 5 samples stop at the check (7.3 and 7.5 mV).
   * - vbcm branch at 1/6 of the OTA, in fingers of the 1/30 size
     - 1 of 5 stops (5.8 mV). The others read 1.8 to 4.8 mV and 82.3 to 82.9 dB of SFDR. The common-mode error at the three corners without mismatch is +1.4, +1.3 and -3.9 mV (settle).

The spread left after the second attempt is larger than the replica alone explains, so the next attempt has to find the dominant mismatch term (the sink pair, the fold sources or the CMFB switch injection) before it sizes anything.

**noise.** The stretch row reads 244 uV at tt, 253 uV at ss_cold and 265 uV at ff_hot (noise testbench) against 250 uV. The OTA's own noise in hold is about 225 uV, above the plan's 150 to 180 uV estimate.
