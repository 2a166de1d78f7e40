Layout of the OTA core
======================

The drawn core is the cell ota: the folded-cascode amplifier with its vbcm replica branch, boost_n, boost_p and the switched-capacitor CMFB. It is drawn by one Magic script, layout/ota.tcl, which places the kit's own device generators (``magic::gencell``), wires them with plain boxes and contacts and labels the pins on metal in the top cell. ``make layout`` runs it and writes build/layout/ota.gds, with the .mag views beside it. The cell is 194.60 um wide and 130.43 um high (25,518 um\ :sup:`2`, the ota.area_um2 figure of ``signoff run signoff/ota.toml``).

.. image:: ota_layout.png

The figure is drawn from the GDS by layout/ota_png.py (``make layout-png``).

Construction
------------

Every device width, length and finger count is in the table at the top of the script, and the rows are built from it, so a change of fingers is a one-line edit. Devices are drawn as units of two fingers around their middle net (the drain where that node is sensitive), with one single finger when the count is odd. Devices shorter than 0.26 um are drawn as single fingers, because the kit's generator interleaves the gate contacts of short multi-finger devices.

Each row is drawn the same way. Its source and drain tracks run on metal2 below the fingers and its gate tracks on metal2 above them, one track per net, where nets whose spans do not overlap share a track. Stripes on the row's own supply go straight to the tap strip instead. Every row has a tap strip below and above it, which keeps each device within the kit's 15 um latch-up distance. Vertical trunks on metal3 join a net's tracks in different rows, and leads on metal4 join the capacitors to their trunks.

Floorplan
---------

From the bottom up the cell holds the rows below. The core part of each row is centred on one vertical axis, with the p half mirrored into the n half.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Row
     - Contents
   * - vss rail
     - substrate ties, metal1 and metal2
   * - sinks and tail
     - M0 in two halves around the interdigitated sinks M9 and M10, with 3 um free beside each half of the tail; replica M14 and M19 at the row's end
   * - input pair, two rows
     - M1 and M2 in common centroid with their own guard ring; replica M12 in the first row and M13 in the second
   * - NMOS cascodes
     - M7 and M8 interdigitated; boost_n NMOS devices on the left; replica M17 and M18, the CMFB NMOS switches and the boost_p NMOS devices on the right
   * - PMOS cascodes
     - M5 and M6 interdigitated; boost_n PMOS devices on the left; replica M15 and M16, the CMFB PMOS switches and the boost_p PMOS devices on the right
   * - fold sources
     - M3 and M4 interdigitated; replica M11 at the row's end
   * - vdd rail
     - well ties, metal1 and metal2

The replica fingers have the width of the fingers they copy. The capacitors sit below the booster rows on the right: C1 of the replica (1 pF) at the bottom, the CMFB capacitors C1 beside C2 above it and C3 beside C4 above those.

Matching
--------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Structure
     - As drawn
   * - input pair
     - Two-finger units, ABBAAB over BAABBA, a common centroid over both rows, with dummies at both ends of each row and a guard ring of its own. Only the pair's own tracks and the vss tap strips run over it.
   * - sinks, cascodes, fold sources
     - Interdigitated ABAB with dummies at both ends. The two-finger units are symmetric, and the single-finger cascodes are mirrored about the axis, so both halves have the same drain and source orientation.
   * - booster input pairs
     - boost_n: single fingers ABBA with dummies, in the well of its tail. boost_p has one finger per side, so its pair is AB between dummies.
   * - CMFB capacitors
     - C1 beside C2 and C3 beside C4, with leads of the same shape
   * - inputs
     - inp and inn rise from below on trunks mirrored about the axis, one on each side of the guard ring
   * - fold nodes and outputs
     - Trunks side by side between the core and the replica, so the routes of each pair differ by about one trunk pitch. The CMFB clocks are gate tracks of the cascode rows and stay clear of the input rows.

These points of the plan are not met. Each booster has devices of both types, so boost_n and boost_p each lie beside both cascode rows, boost_n on the left and boost_p on the right, rather than one beside each. The fold nodes and the outputs are routed side by side, not mirrored, and the left and right capacitors of each CMFB pair do not have identical neighbours, since C2 and C4 are at the edge of the column.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 35 15 50

   * - Pin
     - Layer
     - Place
   * - vbn, vbt, vbp, vcn, vcp
     - metal2
     - left edge, on their gate tracks
   * - inp, inn
     - metal3
     - bottom edge
   * - outp, outn
     - metal3
     - right edge
   * - cmfb, vcm
     - metal3
     - top of their trunks
   * - p1, p2, p1b, p2b
     - metal2
     - on the CMFB gate tracks of the cascode rows
   * - vdd, vss
     - metal2
     - top and bottom rails

Extracted capacitance
---------------------

The figures are the sums of Magic's wiring capacitances of each net in build/extracted/ota.spice, which ``signoff extract signoff/ota.toml ota`` writes (capacitance only), summed by ``python3 layout/wire_caps.py build/extracted/ota.spice foldp foldn outp outn inp inn``. They are extracted figures, not simulations.

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 50

   * - Net
     - Target
     - Extracted
     - Largest partners
   * - foldp
     - 30 fF
     - 124.4 fF
     - vdd 37.6, outp 16.3, foldn 15.7 fF
   * - foldn
     - 30 fF
     - 127.9 fF
     - vdd 33.0, outp 18.4, foldp 15.7 fF
   * - outp
     - 40 fF
     - 117.1 fF
     - foldn 18.4, outn 17.0, foldp 16.3 fF
   * - outn
     - 40 fF
     - 113.1 fF
     - outp 17.0, foldn 15.7, vss 14.2 fF
   * - inp
     - 10 fF
     - 31.3 fF
     - vss 12.2, tail 7.1, foldn 4.7 fF
   * - inn
     - 10 fF
     - 30.8 fF
     - vss 14.1, foldp 4.9, tail 4.6 fF

Every net misses its target by three to four times. The largest partners of the fold nodes and outputs are the nets of the stripes beside theirs in the fold sources, the cascodes and the input pair, so much of the figure lies inside the multi-finger devices rather than in the routing. Two changes of the routing were measured. Moving the fold and output trunks from beyond the replica to between the core and the replica took the fold nodes from 146 fF to 125 fF, and moving the input trunks to the sides of the input pair took the inputs from 41 fF to 31 fF. Wider track and trunk pitches (1.0 um and 1.5 um) gained only 5 fF on the fold nodes.

The settling testbench was run once on this layout as a design run, with a copy of signoff/comtrah.toml kept under build/ that gives ota its layout key (``signoff sim build/comtrah_layout.toml settle --corner ss_cold``, and ``--corner tt``). The estimated wire loads of ota's nets in spice/comtrah.spice stayed in that run, so the load is counted partly twice. The error 10 ns into hold was 0.167 mV at ss_cold and 0.014 mV at tt, against 0.112 mV and 0.0039 mV for the schematic in the same testbench (``signoff sim signoff/comtrah.toml settle``) and the specification's 0.49 mV.

Sign-off
--------

``signoff run signoff/ota.toml`` passes drc (the kit's KLayout deck and Magic's full rules), lvs (75 devices and 17 ports) and pex (2263 fF of wiring), and the row ota_gain, which simulates the extracted ota with its hold-phase load (ota_ac testbench):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - ota_gain
     - 70 dB min
     - 88.15 dB
     - 91.00 dB
     - 83.17 dB

The bias cell and the switches tg_fb, tg_in and tg_cm of the hold configuration are not drawn. ``make layout`` writes their schematic netlists as plain subcircuits to build/layout/hold_fixtures.spice, which the configuration adds to every simulation through ``spice.include``, so the testbench runs the extracted ota inside schematic fixtures. Listing those cells in the library with an empty layout instead makes the row fail as judged on the schematic, since they have no layout.

The configuration also plants tests/faults/ota_cmfb_cap_reversed.patch, which draws the CMFB capacitor C3 with its plates reversed, and lvs catches it. Antennas and metal density are not checked.
