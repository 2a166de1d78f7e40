Run times
=========

CI aims at 30 minutes on 8 cores. Each testbench's CPU time was measured once on one thread at tt with ``/usr/bin/time signoff sim signoff/comtrah.toml BENCH --corner tt --samples 0``, so each figure includes the netlisting and the 16 operating points of the trim search that the T&H and OTA testbenches make first. The testbenches add up to about 40 CPU-minutes in CI. A whole ``signoff run`` takes about 6 minutes on 8 cores.

.. list-table::
   :header-rows: 1
   :widths: 28 26 14 16 16

   * - Testbench
     - Runs in CI
     - Target each
     - Measured at tt
     - CPU in CI
   * - sfdr, 144 cycles (3.6 us)
     - 3 corners and 5 mismatch samples
     - 4 min
     - 202 s
     - 27 min
   * - settle, two stretched holds
     - 3 corners
     - 1 min
     - 41 s
     - 2.1 min
   * - feedthrough
     - 3 corners
     - 2 min
     - 57 s
     - 2.9 min
   * - trim, 16 codes at 27 C and the picked code at 0 and 70 C
     - 3 corners with 20 samples
     - 20 s
     - 6.3 s
     - 6.3 min
   * - startup, both temperatures
     - 3 corners
     - 20 s
     - 2.6 s
     - 8 s
   * - ota_ac
     - 3 corners
     - 20 s
     - 6.5 s
     - 20 s
   * - loop
     - 3 corners
     - 20 s
     - 8.5 s
     - 26 s
   * - noise
     - 3 corners
     - 20 s
     - 6.4 s
     - 19 s
   * - ota_op, clkgen, switch (design runs)
     - none
     - 20 s
     - 7 s, 17 s, 7 s
     - none

The model bench, the layout checks and the planted faults are not built yet, so their rows of the plan's run-time table are not measured. The sfdr and settle testbenches first ran at 4.0 and 1.0 minutes with 32 warm-up cycles and a 50 ps step limit. Both now start from initial conditions on cmfb and the outputs, warm up for 16 cycles and limit the step to 100 ps. On the same circuit, that moved the settling error at tt from 0.0044 to 0.0041 mV and the SFDR at tt from 82.76 to 82.97 dB.
