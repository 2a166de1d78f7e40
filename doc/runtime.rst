Run times
=========

CI aims at 30 minutes on 8 cores. Each testbench's CPU time was measured once on one thread at tt with ``/usr/bin/time signoff sim signoff/comtrah.toml BENCH --corner tt --samples 0 -j 1``, so each figure includes the netlisting and the 16 operating points of the trim search that the T&H and OTA testbenches make first. Where a row moves the input common mode (settle_input_cm, sfdr_input_cm), that command runs the testbench three times, and the figure below is the third of the measured total. The T&H and OTA testbenches simulate the extracted ota, whose capacitors make them two to seven times slower than on the first cut's schematic. The testbenches add up to about 283 CPU-minutes in CI, 107 of them the offset testbench, whose figure was measured on the circuit before the booster loads and the larger output load, with other runs sharing the machine. On the present circuit one whole run of ``.ci/run`` in a fresh clone with an empty HOME took 56.6 minutes of wall time and 305 CPU-minutes (304.1 user, 1.1 system) on 8 cores, over the 30 minute aim, while ``make crossings`` ran beside it on two more threads. In ``signoff run signoff/comtrah.toml`` the rows took 40.4 minutes, most of it the sfdr transients, the offset samples and the model bench, and the faults 15.4 minutes after them, most of it the model fault's three model runs. ``signoff run signoff/ota.toml`` took under a minute. The run of the previous landing took 50.1 minutes and 227 CPU-minutes. The per-testbench figures of the table other than offset were measured on earlier circuits and were not measured again.

.. list-table::
   :header-rows: 1
   :widths: 24 26 10 12 14 14

   * - Testbench
     - Runs in CI
     - Target each
     - First cut at tt
     - Now at tt
     - CPU in CI
   * - sfdr, 144 cycles (3.6 us)
     - 3 corners, 5 mismatch samples at tt, 2 input common modes at ss_cold
     - 4 min
     - 202 s
     - 432 s
     - 72 min
   * - offset, supply ramp and 64 cycles (1.8 us)
     - 3 corners with 10 mismatch samples
     - none
     - not built
     - 214 s
     - 107 min
   * - settle, two stretched holds
     - 3 corners, 2 input common modes at ss_cold
     - 1 min
     - 41 s
     - 92 s
     - 7.7 min
   * - feedthrough
     - 3 corners
     - 2 min
     - 57 s
     - 117 s
     - 5.9 min
   * - trim, 16 codes at 27 C and the picked code at 0 and 70 C
     - 3 corners with 20 samples
     - 20 s
     - 6.3 s
     - 5.8 s (bias only)
     - 5.8 min
   * - startup, both temperatures
     - 3 corners, and 3 more for the start-up fault
     - 20 s
     - 2.6 s
     - 3.3 s (bias only)
     - 20 s
   * - ota_ac
     - 3 corners in each configuration
     - 20 s
     - 6.5 s
     - 19 s
     - 1.9 min
   * - loop
     - 3 corners
     - 20 s
     - 8.5 s
     - 27 s
     - 1.4 min
   * - noise
     - 3 corners
     - 20 s
     - 6.4 s
     - 19 s
     - 1 min
   * - clkgen
     - 3 corners (next_stage_phase)
     - 20 s
     - 17 s
     - 14 s (clock generator only)
     - 0.7 min
   * - model: block transient (2.9 us), its own ota_ac, noise and sfdr runs, Icarus
     - 3 corners, and 3 more for the model fault
     - 9 min
     - not built
     - 783 s (322 s, 30 s, 407 s and 24 s)
     - 79 min
   * - ota_op, switch (design runs)
     - none
     - 20 s
     - 7 s, 7 s
     - 6.7 s (schematic), 7.9 s
     - none
   * - offset_early, cm_gap and the offset budget (design runs)
     - none
     - none
     - not built
     - not measured
     - none

The model bench's figure is the wall time of one run at tt (``signoff sim signoff/comtrah.toml model --corner tt``) while three other single-thread runs shared the machine, split by the times at which its run folder's files were written. It is 13.1 minutes (14.8 minutes in an earlier run with other load) against its 9 minute target, because its own sfdr transient alone takes 7 to 8 minutes on the extracted core. The model fault reruns the whole bench at every corner.
