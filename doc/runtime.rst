Run times
=========

CI aims at 30 minutes on 8 cores. One whole run of ``.ci/run`` in a fresh clone of commit 0f04733 with an empty HOME took 18.5 minutes of wall time and 131.0 CPU-minutes (130.4 user, 0.6 system), with nothing else running, and ended in SIGNOFF PASS on both configurations. In it ``signoff run signoff/ota.toml`` took under a minute, the rows of ``signoff run signoff/comtrah.toml`` 13.8 minutes and its faults 4.0 minutes, most of them the model fault's three model runs side by side (228 to 238 s each). A run of commit b034484 took 18.3 minutes and 129.3 CPU-minutes, and the runs of the two landings before 43.7 and 56.6 minutes.

Each testbench's CPU time below was measured once on one thread at tt with ``/usr/bin/time signoff sim signoff/comtrah.toml BENCH --corner tt --samples 0 -j 1`` (ota_op and cm_gap with ``--schematic``), on commit 492d370, five such commands at a time and nothing else. Each figure includes the netlisting and the 16 operating points of the trim search that the T&H and OTA testbenches make first. Where a row moves the input common mode (settle_input_cm, sfdr_input_cm), that command runs the testbench three times, and the figure below is the third of the measured total. The T&H and OTA testbenches simulate the extracted ota with its parallel fingers joined (design notes, Run time), which halves their time against one device a finger. The model testbench runs its four short ngspice runs beside its sfdr transient, three at a time, so its wall time (230 s at tt) is about half its CPU time. The CPU in CI is the count of runs times the figure at tt, an estimate that comes to 134 CPU-minutes against the 131 measured.

.. list-table::
   :header-rows: 1
   :widths: 34 34 12 20

   * - Testbench
     - Runs in CI
     - CPU at tt, each
     - CPU in CI
   * - sfdr, 144 cycles (3.6 us)
     - 3 corners, 5 mismatch samples at tt, 2 input common modes at ss_cold
     - 204 s
     - 34.1 min
   * - offset, supply ramp and 64 cycles (1.8 us)
     - 3 corners with 10 mismatch samples
     - 88 s
     - 43.9 min
   * - model: tracking record (2.1 us), steps and ramp (1.1 us), ota_ac, noise and the sfdr transient side by side, Icarus
     - 3 corners, and 3 more for the model fault
     - 422 s
     - 42.2 min
   * - settle, two stretched holds
     - 3 corners, 2 input common modes at ss_cold
     - 47 s
     - 3.9 min
   * - feedthrough, 500 ns in hold
     - 3 corners
     - 55 s
     - 2.7 min
   * - trim, 16 codes at 27 C and the picked code at 0 and 70 C
     - 3 corners with 20 samples
     - 4 s
     - 4.3 min
   * - ota_ac
     - 3 corners in each configuration
     - 9 s
     - 0.9 min
   * - loop
     - 3 corners
     - 11 s
     - 0.6 min
   * - noise
     - 3 corners
     - 9 s
     - 0.5 min
   * - startup, both temperatures
     - 3 corners, and 3 more for the start-up fault
     - 3 s
     - 0.3 min
   * - clkgen
     - 3 corners (next_stage_phase)
     - 12 s
     - 0.6 min
   * - offset_early (design run)
     - none
     - 31.3 s
     - none
   * - ota_op (design run, schematic)
     - none
     - 6.1 s
     - none
   * - switch (design run)
     - none
     - 6.6 s
     - none
   * - cm_gap (design run, schematic, one sample)
     - none
     - 5.6 s
     - none
