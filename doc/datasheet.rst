Comtrah datasheet
=================

Comtrah is the input track-and-hold of a 10-bit, 40 MS/s pipelined ADC in the receive channel of a wearable ultrasound patch chip, on SKY130 at 1.8 V. It is a fully differential flip-around switched-capacitor circuit with bottom-plate sampling. Each side samples the input on a 1 pF MIM capacitor and, in hold, flips that capacitor around a folded-cascode OTA whose cascodes are regulated by two gain-boost amplifiers. A full-scale step settles to within half an LSB (0.49 mV) 10 ns into the 12.5 ns hold phase, and the held output drives the next stage of 1 pF per side.

Every figure in this datasheet is a simulation in ngspice. The OTA (cell ota, with its boosters and CMFB) is drawn, and the T&H, OTA and loop testbenches simulate its extracted layout (capacitance only, with the parallel fingers of each device joined into one multi-finger device) with the schematics of the other cells. The bias, clock generator and switches are schematics with estimated wire loads. No part has been built.

Block diagram
-------------

.. code-block:: text

                 S1 tg_in (p1)      Cs 1 pF         x+
     vinp ──R──o/ o──┬── s+ ──||────────┬────────────── inn ┐
                     │                  └─o/ o─ vcm         │  ota: folded cascode     outp ──┬──┬── voutp
                     └──o/ o── voutp    S3 tg_rst (p1a)     │  boost_n, boost_p               S4 =Cd
                       S2 tg_fb (p2)                x- ──── inp ┘  SC CMFB (cmfb)      outn ──┴──┴── voutn
     vinn ── (mirror image of the p side)
     clk ──────── clkgen ── p1, p1a, p2, p2a and complements (switch gates, and out to the next stage)
     trim[3:0] ── bias ──── vbn, vbp, vcn, vcp (to ota), ibias_test (test pin)

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Function
   * - S1 (tg_in)
     - Input switch, closed in track (p1). A native NMOS beside an LVT PMOS, so its on-resistance stays between 43 and 59 ohm over the input range.
   * - Cs
     - Sampling capacitor, cap_mim_m3_1 of 1 pF per side. The bottom plate (node s) faces the input and output, the top plate faces the OTA summing node x.
   * - S3 (tg_rst)
     - Reset switch from x to vcm, closed in track. It opens first (p1a), so the sample is taken on the node that sits at vcm whatever the signal.
   * - S4 (tg_out)
     - Output short, closed in track (p1), where the OTA has no feedback. A small transmission gate (3 um NMOS, 2 um PMOS).
   * - Cd
     - Differential load of about 0.44 pF across the outputs (two cap_mim_m3_1 of 10.5 um square, turned opposite ways), which narrows the noise bandwidth of the hold loop.
   * - S2 (tg_fb)
     - Feedback switch from the output to s, closed in hold (p2). It flips Cs around the OTA.
   * - ota
     - Folded-cascode OTA with an LVT NMOS input pair. boost_n regulates the NMOS cascodes and boost_p the LVT PMOS cascodes. A switched-capacitor CMFB sets the output common mode, with its reference vbcm driven from cmfb by a unity-gain buffer inside ota.
   * - clkgen
     - Non-overlapping clock generator. p1a falls before p1, and p2a before p2, for bottom-plate sampling here and in the next stage. Each phase has a complement for the PMOS gates.
   * - bias
     - Constant-gm reference with a start-up circuit, wide-swing cascode mirrors and a resistor Rb (res_high_po) trimmed in 16 binary steps. It gives every bias voltage of ota and a 1:1 copy of the reference current at ibias_test.

The OTA is defined by outp - outn = A (inp - inn), so x+ drives inn and S2 closes a negative loop in hold. x is reset to vcm rather than to the OTA output, so the OTA's offset is not stored. It reaches the output as about Vos/beta, and the rows output_offset and output_cm bound it and the output common mode over mismatch samples at every corner (offset testbench). Hold starts at the falling edge of clk, and the 10 ns settling time counts from that edge, so the delay of the clock generator is spent from it.

Pins
----

The ports of the subcircuit comtrah in spice/comtrah.spice:

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Function
   * - vinp, vinn
     - input
     - Analog input. Common mode vcm within 0.1 V, 0.25 V peak on each side at full scale (1.0 V peak-to-peak differential).
   * - voutp, voutn
     - output
     - Held output, valid in hold. Common mode vcm, 0.25 V peak on each side.
   * - clk
     - input
     - Sampling clock, 0 to VDD, 40 MHz, 50 % duty. High for track, low for hold.
   * - vcm
     - input
     - Common-mode reference at VDD/2.
   * - trim[3], trim[2], trim[1], trim[0]
     - input
     - Bias trim code, binary, static CMOS levels. trim[3] is the most significant bit, and code 8 is nominal.
   * - ibias_test
     - output
     - Sinks a 1:1 copy of the reference current for the trim measurement. The pin must be held between 0.3 V and 1.5 V.
   * - p1, p1b
     - output
     - Track phase and its complement, for the next stage.
   * - p2, p2b
     - output
     - Hold phase and its complement, for the next stage.
   * - p2a, p2ab
     - output
     - Advanced hold phase and its complement. p2a falls before p2, so the next stage opens its sampling switch before p2 opens its input switch.
   * - vdd, vss
     - supply
     - 1.71 V to 1.89 V, and ground.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Range
   * - Supply
     - 1.71 V to 1.89 V
   * - Temperature
     - 0 C to 70 C
   * - Clock
     - 40 MHz square wave, 50 % duty, driven through 50 ohm with 100 ps edges in every testbench
   * - Input
     - 1.0 V peak-to-peak differential at full scale, common mode vcm within 0.1 V, driven through 100 ohm per side with 100 ps edges
   * - vcm
     - VDD/2, supplied through 1 kohm with 10 pF to ground in every testbench
   * - Load
     - The next stage, 1 pF per side (cap_mim_m3_1) with its own switches, which loads the output in hold and is reset to vcm in track
   * - Trim
     - The code picked at 27 C (see Trim procedure), left unchanged over supply and temperature

The specification's rows hold at the three corners below. Each corner runs at the trim code that its own testbench picks at 27 C, as a trimmed part would.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 42

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.71 V
     - 0 C
     - high
   * - ff_hot
     - ff
     - 1.89 V
     - 70 C
     - low

The clock generator's timing with the real switch gates as load (clkgen testbench of ``signoff run signoff/comtrah.toml``, schematic):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Interval
     - tt
     - ss_cold
     - ff_hot
   * - clk falling to p1a falling
     - 0.29 ns
     - 0.36 ns
     - 0.25 ns
   * - p1a falling to p1 falling
     - 0.25 ns
     - 0.31 ns
     - 0.22 ns
   * - p1 falling to p2 rising (non-overlap)
     - 0.40 ns
     - 0.52 ns
     - 0.34 ns
   * - p2 falling to p1a rising (non-overlap)
     - 0.41 ns
     - 0.50 ns
     - 0.36 ns
   * - clk falling to p2 rising
     - 0.95 ns
     - 1.18 ns
     - 0.81 ns
   * - largest skew between a phase and its complement
     - 11 ps
     - 16 ps
     - 13 ps

Results
-------

The table holds every row of the specification and of the project, with its limit, its figure at each corner, and the netlist it comes from. "extracted ota" means the testbench simulates the extracted layout of ota with the other cells as schematics, "schematic" means that the testbench simulates schematic cells alone, and "model" is the real-number model. Rows with mismatch samples give the range of the samples, and rows run at two conditions give both figures in order. All figures come from one ``signoff run signoff/comtrah.toml``.

.. include:: results.rst

The feedthrough figure rests on an estimate of 5 fF between the input and node s of each S1, because the undrawn switch has no other path from the input to the held node. The noise row is the root sum of squares of two .noise runs, an estimate because ngspice has no periodic noise analysis: the OTA and switch noise in hold at the output (hold_uv), and the noise frozen on Cs and Cx when S3 opens, (x+ - x-)/beta - (s+ - s-) of the circuit in track (track_uv), which holds the sampled noise of S1 and the source. track_uv is never taken below sqrt(2kT/(Cs beta)), the floor of any resistive reset, which is the larger figure at every corner. The description of the row, which the locked limits keep, names the former estimate. The rows of ota alone are also signed off on the drawn core by ``signoff run signoff/ota.toml`` (drc and lvs clean, ota_gain of 90.0, 93.7 and 83.9 dB at tt, ss_cold and ff_hot).

Trim procedure
--------------

The reference current is set by Rb, whose sheet resistance moves by -15 % to +14 % over the process, so the untrimmed current spreads by about -25 % to +42 % over the corners and mismatch. It is trimmed once per part, at 27 C, to 20 uA.

1. Hold the part at 27 C with the supply at its operating level and ibias_test held between 0.3 V and 1.5 V.
2. For each code from 0 to 15, apply the code to trim[3:0], wait for the bias to settle (the trim testbench averages its reading from 5 to 6 us after its supply ramp), and measure the current that ibias_test sinks, in uA.
3. Write the 16 readings to a CSV file with the header ``code,ibias_test_ua`` and one row per code, in any order.
4. From the project root, run ``python3 -m comtrah.trim READINGS.csv``.
5. Apply the printed code to trim[3:0].

For example, with the readings of tests/cases/trim_tight.csv (20.300 uA at code 9 and 19.205 uA at code 8):

.. code-block:: text

   $ python3 -m comtrah.trim tests/cases/trim_tight.csv
   code = 9
   error_pct = +1.500

The command picks the code whose reading is nearest 20 uA, the lower code on a tie, and prints the error of that reading against 20 uA in percent. It writes no file. The error is that of the test-pin copy, which differed from the reference current by -1.19 % to +0.87 % over the 960 readings of the trim testbench (3 corners, 20 mismatch samples, 16 codes, schematic). The largest step between codes is 6.3 % to 6.7 % in that run, so a part whose untrimmed current lies within the trim range ends within half a step of 20 uA plus the error of the copy. Over the 60 samples the procedure picked codes 1 and 2 at ff_hot, 7 to 9 at tt and 12 and 13 at ss_cold, so no sample needed an end code.

Every bad input stops the command with exit status 2 and one line on stderr that names the file and the problem, and nothing on stdout:

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Input
     - Message after ``trim: FILE:``
   * - no file, or more than one, on the command line
     - (no file named) ``give exactly one file of readings``
   * - a file that does not exist or can't be read
     - the system's reason, for example ``No such file or directory``
   * - a first line other than ``code,ibias_test_ua``
     - ``the first line must be 'code,ibias_test_ua'``
   * - a code with no reading, or a file cut short
     - ``no reading for code 12, 13, 14, 15``
   * - a line that is not a code and a number, or a line cut in the middle
     - ``line 16 is not a code and a current: 14,``
   * - a code given twice
     - ``code 4 appears twice``
   * - a reading of zero or less
     - ``code 13 reads 0.0 uA, which no working bias gives``

The trim testbench runs the same procedure on the bias cell at each corner for 20 mismatch samples, and each T&H and OTA testbench picks its own code the same way before it runs. The picked codes and the error after trim are in the Results table (bias_trim, bench_trim) and in the curve of the test-pin current below.

Model
-----

model/comtrah.sv is the real-number model for system simulation of the ADC. It is run by Icarus Verilog (``iverilog -g2012``) and takes these ports:

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Port
     - Type
     - Function
   * - clk
     - logic
     - High for track. Each sample is taken at the falling edge.
   * - vinp, vinn, vcm
     - real, V
     - Inputs and the common-mode reference. The input must be updated every few tens of ps (model/record_tb.sv uses 20 ps), because the model takes the input slope from the last two updates.
   * - voutp, voutn
     - real, V
     - The held output as the next stage sees it 10 ns into hold, with feedthrough while the input moves. vcm during track.
   * - held
     - logic
     - Asserted from the falling clk edge to the next rising edge.

Each held sample is computed from the input and its slope at the falling clock edge. v is one side's input about vcm, and each term is fitted at the corner from its own block record, none of which is at the tone of a comparison:

.. list-table::
   :header-rows: 1
   :widths: 22 42 36

   * - Term
     - Equation
     - Fitted from
   * - tracking through S1, each side
     - v - tau(v) dv/dt - k2 v (dv/dt)^2 - k3 (dv/dt)^3, tau(v) = tau0 (1 + a2 v^2 + a4 v^4)
     - the top plates 1 ns before S3 opens, over 20 holds each of full-scale sines at 5.3, 11.9 and 17.7 MHz
   * - charge that S3 leaves as it opens, each side
     - minus (f1 + f2 v^2) dv/dt + f3 v (dv/dt)^2 + f4 (dv/dt)^3, giving vs
     - the charge held 10 ns into the same 60 holds, beyond the tracking term
   * - static gain
     - target = g vs + p(vs), g = 1 / (1 + 1/(A beta))
     - the ota_ac testbench in the hold configuration at 100 Hz (A, beta)
   * - static error of sample and hold
     - p(v) = p0 + p1 v + ... + p5 v^5
     - 16 holds of a slow ramp over +/-0.48 V
   * - residual of the hold's start from the shorted outputs
     - r10 min(abs(y), vlin) exp(ts / tau_cl), ts = max(0, (abs(y) - vlin) / slew)
     - two stretched holds at +/-0.45 V after a sample at the same level
   * - residual of the previous sample
     - m1 dy + m3 dy^3, dy the step from the previous target
     - holds at +/-0.45 V after samples 0.25, 0.5 and 0.9 V away
   * - feedthrough
     - y += ft_in (v(t) - v(ts)) + ft_quad (dv/dt(t) - dv/dt(ts)) / (2 pi ft_freq)
     - 120 ns of the 17.7 MHz sine with the clock stopped in hold
   * - noise
     - Gaussian, rms noise_uv of the noise testbench (hold and track terms with the reset floor), fixed seed
     - the noise testbench

Terms even in v and dv/dt cancel between the sides of a differential input, so a1 is not fitted and is zero. The second and third time derivatives of the input are fitted beside the tracking and freeze terms and left out of the model, because they are linear and only move a tone's gain and phase. The static parts of those fits are left to p(v), which the ramp measures from input to output.

The model bench (``signoff sim signoff/comtrah.toml model --corner CORNER``) runs two short block transients (the tracking record and the steps with the ramp), the ota_ac and noise testbenches and the sfdr testbench at once, fits the parameters, writes them to params.txt and to 128_params.svh (``defparam`` lines) in its run folder, and runs the model on the sfdr testbench's record and on a 4096-point record with noise. The table below gives its figures on the extracted core (model rows of ``signoff run signoff/comtrah.toml``, commit 0f04733).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - SFDR of the transistors, 61 cycles in 128 samples (dB)
     - 92.52
     - 79.89
     - 88.31
   * - SFDR of the model, same record without noise (dB)
     - 91.64
     - 78.62
     - 86.75
   * - difference, row model_sfdr (3 dB max)
     - 0.88
     - 1.28
     - 1.55
   * - output noise of the model, noise_uv of the noise testbench (uV)
     - 190.9
     - 178.2
     - 221.7
   * - SNDR of the model, 1951 cycles in 4096 samples with noise (dB), row sndr (59 dB min, stretch)
     - 64.40
     - 64.85
     - 63.09

Model against the transistors at other tones
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make model-tone CYCLES=N CORNER=C`` runs the model testbench with the sfdr record at N cycles in 128 samples (``signoff sim signoff/comtrah.toml model --corner C --at cycles=N``), fitting the model from the same block runs as at 61 cycles, and prints both SFDRs, the third and fifth harmonics and the difference. Every tone that was run is in the table (ota extracted, -1 dBFS, commit 0f04733). The aim is the 3 dB of model_sfdr at every tone, and every tone meets it, within 1.82 dB. The same runs on commit 492d370, whose tracking run also held an unused source, read within 0.25 dB of these at every tone.

.. list-table::
   :header-rows: 1
   :widths: 12 18 24 24 22

   * - Corner
     - Cycles in 128
     - Transistors, SFDR (HD3, HD5) in dB and dBc
     - Model, SFDR (HD3, HD5)
     - Model minus transistors (dB)
   * - tt
     - 13 (4.06 MHz)
     - 91.34 (-91.3, -102.6)
     - 91.05 (-91.1, -101.3)
     - -0.29
   * - tt
     - 25 (7.81 MHz)
     - 91.28 (-91.3, -101.8)
     - 91.20 (-91.2, -101.3)
     - -0.08
   * - tt
     - 37 (11.56 MHz)
     - 91.21 (-91.2, -102.9)
     - 91.44 (-91.4, -101.3)
     - +0.23
   * - tt
     - 49 (15.31 MHz)
     - 91.51 (-91.5, -103.5)
     - 91.70 (-91.7, -101.2)
     - +0.19
   * - tt
     - 61 (19.06 MHz)
     - 92.52 (-92.5, -103.6)
     - 91.64 (-91.6, -101.2)
     - -0.88
   * - ss_cold
     - 13 (4.06 MHz)
     - 94.43 (-94.5, -94.4)
     - 92.61 (-92.6, -93.0)
     - -1.82
   * - ss_cold
     - 25 (7.81 MHz)
     - 93.09 (-93.1, -95.9)
     - 92.57 (-92.9, -92.6)
     - -0.51
   * - ss_cold
     - 37 (11.56 MHz)
     - 90.09 (-90.1, -94.5)
     - 90.03 (-90.0, -92.0)
     - -0.06
   * - ss_cold
     - 49 (15.31 MHz)
     - 83.85 (-83.8, -98.7)
     - 84.12 (-84.1, -91.3)
     - +0.27
   * - ss_cold
     - 61 (19.06 MHz)
     - 79.89 (-79.9, -98.4)
     - 78.62 (-78.6, -90.5)
     - -1.28

At tt the third harmonic of both lies near -91 dBc at every tone and comes mostly from the static error of sample and hold. At ss_cold the transistors' third harmonic grows from -94.5 to -79.9 dBc across the band, because S1 tracks through a resistance that follows both the input level and the current that S1 carries, and the model's slope terms follow it. The fifth harmonic at ss_cold is mostly static (-94 to -96 dBc up to 11.56 MHz) and comes from the hold. The model keeps it near -91 to -93 dBc at 15 and 19 MHz, where a part of the transistors' fifth that grows with frequency cancels some of the static part and leaves -98.5 dBc. The third harmonic sets the SFDR there, so this leaves the SFDR unchanged. The mechanisms and the runs that separated them are in the design review (R22).

The n-side input switch drawn as the wrong cell (tests/faults/s1n_wrong_cell.patch) is a planted fault that the model does not follow, because the model has one tracking term for both halves: the transistors read 56.00, 47.81 and 64.62 dB at tt, ss_cold and ff_hot, and the model 67.90, 75.77 and 75.14 dB, so model_sfdr reads 11.9, 28.0 and 10.5 dB and the fault is caught at every corner (faults of ``signoff run signoff/comtrah.toml``, commit 0f04733).

Limits not met
--------------

No row of the specification is missed at any corner, and the rows output_offset and output_cm hold over 10 mismatch samples at each corner. signoff/pending lists the MDAC stage and its logic fault, which are not built yet. Outside the sign-off corners, the crossing runs (doc/crossings.rst) list the four cases where a device of boost_n falls below the plan's 50 mV of Vds - Vdsat or a booster output below its 150 mV of range, the worst being the boost_n output cascode at ss_hot_1v71, which leaves saturation by 27 mV in the static sweep of ota_op. Every row is met at every crossing.

The model bench takes 7.0 CPU-minutes and 3.8 minutes of wall time a corner at tt, against its 9 minute target (doc/runtime.rst).

Curves
------

The curves are drawn by doc/plots.py (``make plots``) from the run folders that ``signoff run signoff/comtrah.toml`` leaves under build/signoff/comtrah/spec/. The script stops with an error naming the file when the data of a curve is missing.

.. figure:: settle.png

   Settling of a full-scale step in hold at tt, ss_cold and ff_hot, on the extracted ota (settle testbench of ``signoff run signoff/comtrah.toml``). The upper plot is the differential output from the falling clk edge, the lower one its difference from the value at the end of the 200 ns hold. The shaded band is 0.49 mV, the line marks 10 ns, and the dots are the figures that the row judges. Solid lines are the rising step, dashed lines the falling one.

.. figure:: loop.png

   Loop gain and phase of the main differential loop in hold, on the extracted ota, from the Tian probes of the loop testbench of ``signoff run signoff/comtrah.toml``. The dots mark the unity-gain frequency and the phase there.

.. figure:: trim.png

   Current at ibias_test against trim code at 27 C for the 20 mismatch samples of each corner, schematic of bias (trim testbench of ``signoff run signoff/comtrah.toml``). The dots are the codes that the procedure picks, and the band is 20 uA within 5 %.

.. figure:: startup.png

   Bias start-up during a 10 us supply ramp at 0 C and 70 C, each corner at its code picked at 27 C, schematic of bias (startup testbench of ``signoff run signoff/comtrah.toml``).

.. figure:: ota_layout.png

   Layout of ota, 253 um by 155 um, drawn by layout/ota.tcl (``make layout-png``). doc/layout.rst describes it.

.. figure:: spectrum.png

   Output spectrum at tt: the transistors over 128 samples (sfdr testbench) beside the model over 128 samples without noise and over 4096 samples with noise (model testbench), all from ``signoff run signoff/comtrah.toml`` with ota extracted.
