Layout of the OTA core
======================

The drawn core is the cell ota: the folded-cascode amplifier with the replica branch that sets the tail gate (tgate), the unity-gain buffer that drives vbcm from cmfb, boost_n, boost_p with the gate loads on their outputs (MC1 to MC4) and the switched-capacitor CMFB. It is drawn by one Magic script, layout/ota.tcl, which places the kit's own device generators (``magic::gencell``), wires them with plain boxes and contacts and labels the pins on metal in the top cell. ``make layout`` runs it and writes build/layout/ota.gds, with the .mag views beside it. The cell is 253.10 um wide and 155.38 um high (39,327 um\ :sup:`2`, the ota.area_um2 figure of ``signoff run signoff/ota.toml``).

.. image:: ota_layout.png

The figure is drawn from the GDS by layout/ota_png.py (``make layout-png``).

Construction
------------

Every device width, length and finger count is in the table at the top of the script, and the rows are built from it, so a change of fingers is a one-line edit. Devices are drawn as units of two fingers around their middle net (the drain where that node is sensitive), with one single finger when the count is odd. Devices shorter than 0.26 um are drawn as single fingers, because the kit's generator interleaves the gate contacts of short multi-finger devices. This covers the input pair and its replicas M12 and M13 (L 0.15), the NMOS cascodes, the gate loads MC3 and MC4 and the short booster and CMFB devices. The pairs of the vbcm buffer (MB1 and MB2 at L 4, MB3 and MB4 at L 8) are also drawn as single fingers, so that they can be placed in common centroid, and their dummies have one finger each, because a second finger at that length only adds row width. The fingers of boost_p's M0 (19 um in three) are drawn 6.335 um wide, which Magic puts on the kit's grid at 6.34 um, 19.02 um in all, and lvs accepts that within its 1 %.

Each row is drawn the same way. Its source and drain tracks run on metal2 below the fingers and its gate tracks on metal2 above them, one track per net, where nets whose spans do not overlap share a track. The fold nodes, outputs and inputs take the tracks nearest the fingers, with a free track beside each, so that their stripes are short and no other track runs next to them. Stripes on the row's own supply go straight to the tap strip instead. The second input row is drawn flipped, with its gate tracks below the fingers and its source and drain tracks above them, so the gate tracks of both input rows lie together between the rows. Every row has a tap strip below and above it, which keeps each device within the kit's 15 um latch-up distance. Vertical trunks on metal3 join a net's tracks in different rows, and leads on metal4 join the capacitors to their trunks. The input trunks are on metal4, clear of the metal3 trunks and one level further from the metal2 tracks they cross. The trunks of the fold nodes and outputs have a free pitch on either side.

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
     - M0 in two halves of 24 fingers around the interdigitated sinks M9 and M10, with 3 um free beside each half of the tail; replica M14 between two dummies at the row's end
   * - input pair, two rows
     - M1 and M2 in common centroid with their own guard ring, the second row flipped; replica M12 in the first row and M13 in the second, just beyond the inn trunk; the buffer pair MB1 and MB2 beyond the fold-node and output trunks
   * - NMOS cascodes
     - M7 and M8 interdigitated; boost_n NMOS devices on the left; the gate loads MC3 and MC4, the buffer tail MB5, the CMFB NMOS switches and the boost_p NMOS devices on the right
   * - PMOS cascodes
     - M5 and M6 interdigitated; boost_n PMOS devices on the left; the gate loads MC1 and MC2, replica M21, one finger each of the buffer load MB3 and MB4, the CMFB PMOS switches and the boost_p PMOS devices on the right
   * - fold sources
     - M3 and M4 interdigitated; replica M20 and the other finger of MB3 and of MB4 at the row's end
   * - vdd rail
     - well ties, metal1 and metal2

The replica fingers have the width of the fingers they copy, except M20, which has the 10 um fingers of the fold sources, and M21, which has the 12.5 um fingers of the PMOS cascodes. The capacitors sit below the booster rows on the right: C1 on vbcm (1 pF) at the bottom, the CMFB capacitors C1 beside C2 above it and C3 beside C4 above those.

Matching
--------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Structure
     - As drawn
   * - input pair
     - Single fingers, ABBAABBAABBA over BAABBAABBAAB, a common centroid over both rows, with dummies at both ends of each row and a guard ring of its own. The second row is the first mirrored about the line between them. Neighbouring fingers alternate in orientation, so each fold stripe faces a stripe of the same fold node and each tail stripe a tail stripe. Only the pair's own tracks and the vss tap strips run over it.
   * - sinks
     - Single fingers ABBAABBA of 12 um, the height of the tail row, with dummies at both ends, mirrored about the axis.
   * - cascodes, fold sources
     - Interdigitated ABAB with dummies at both ends, the NMOS cascodes in single fingers and the PMOS cascodes and fold sources in two-finger units. The two-finger units are symmetric, and the single-finger cascodes are mirrored about the axis, so both halves have the same drain and source orientation.
   * - tail replica
     - Each replica device sits in the row of the device it copies. M12 shares the inp gate track of the first input row and M13 the inn track of the second. They sit just beyond the inn trunk, right of the guard ring, so the inp gate track of the first row is 24.8 um long and the inn gate track of the second row 20.8 um. The replica devices are placed side by side, not interdigitated with each other or with the core.
   * - vbcm buffer
     - Its input pair MB1 and MB2 is drawn in single fingers, ABBA in the first input row over BAAB in the second, a common centroid over both rows with a one-finger dummy at each end of each row. Its load MB3 and MB4 is drawn the same way, AB in the PMOS cascode row over BA in the fold-source row. Source and drain are mirrored about the middle of each row, so each device has as many fingers of one orientation as of the other. The mismatch of these pairs appears as an offset of vbcm and so of the output common mode. The tail MB5 is a single finger on the vbn gate track of the NMOS cascode row.
   * - booster gate loads
     - MC1 and MC2 are one two-finger unit each, side by side at the left end of the replica devices in the PMOS cascode row, on the gpp and gpn gate tracks that already run from M5 and M6 to boost_p. Each adds only its gate riser and contact. MC3 and MC4 are drawn in single fingers of 5 um, MC4 MC3 MC3 MC4, at the left end of the replica devices in the NMOS cascode row. Their gnp and gnn gate tracks are carried on from the NMOS cascodes across the trunk channel. The last cascode finger is M8 and the outer load finger is MC4, so both tracks grow by the same 54.3 um.
   * - booster input pairs
     - boost_n: single fingers ABBA with dummies, in the well of its tail, with a well tap at each end because the pair of six fingers a side is longer than the 15 um latch-up distance from one tap. boost_p: three fingers a side, ABBA with dummies. The booster tail and current-source devices are drawn in two-finger units without dummies.
   * - CMFB capacitors
     - C1 beside C2 and C3 beside C4, with leads of the same shape
   * - inputs
     - inp and inn rise from below on metal4 trunks mirrored about the axis, one on each side of the guard ring, and end at the gate tracks between the two input rows. The tail trunk is 2.8 um beyond the inp trunk.
   * - fold nodes and outputs
     - Trunks between the core and the replica and buffer devices, so the routes of each pair differ by a few trunk pitches. Each output leaves on the right edge along the lead of its CMFB capacitor. The CMFB clocks are gate tracks of the cascode rows and stay clear of the input rows.

These points of the plan are not met. Each booster has devices of both types, so boost_n and boost_p each lie beside both cascode rows, boost_n on the left and boost_p on the right, rather than one beside each. The fold nodes and the outputs are routed side by side, not mirrored, and the left and right capacitors of each CMFB pair do not have identical neighbours, since C2 and C4 are at the edge of the column.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 35 15 50

   * - Pin
     - Layer
     - Place
   * - vbn, vbp, vcn, vcp
     - metal2
     - left edge, on their gate tracks
   * - inp, inn
     - metal4
     - bottom edge
   * - outp, outn
     - metal3
     - right edge, beside the CMFB capacitors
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

The figures are Magic's wiring capacitances in build/extracted/ota.spice, which ``signoff extract signoff/ota.toml ota`` writes (capacitance only), summed per net by ``python3 layout/wire_caps.py build/extracted/ota.spice foldp foldn outp outn inp inn``. They are extracted figures, not simulations.

The total is split into the part among the device cells and the part that the routing adds. layout/cap_split.tcl extracts build/layout/ota.gds twice, once cell by cell and once with the paint of the top cell erased, so that only the devices remain. The device part is the capacitance of the second extraction, mapped to nets through the first. It is the coupling of each device's metal1 and local-interconnect stripes to its own gate and source stripes and to the stripes of the neighbouring units in its row. The junction capacitance set by ad, as, pd and ps is not part of it. The routing part is the rest. The split is printed by ``make cap-split``.

The table gives the split of this drawing and, for comparison, that of the replica drawing, the earlier drawing with the schematic it was drawn for (vbcm set by a replica, with the copies M22 and M23 of the input pair), both from ``make cap-split``.

.. list-table::
   :header-rows: 1
   :widths: 12 12 19 19 19 19

   * - Net
     - Target
     - Devices
     - Routing
     - Total
     - Total, replica drawing (devices, routing)
   * - foldp
     - 30 fF
     - 123.1 fF
     - 20.7 fF
     - 143.8 fF
     - 143.3 fF (123.1, 20.1)
   * - foldn
     - 30 fF
     - 123.1 fF
     - 30.8 fF
     - 153.9 fF
     - 154.3 fF (123.1, 31.2)
   * - outp
     - 40 fF
     - 55.2 fF
     - 47.7 fF
     - 102.9 fF
     - 98.0 fF (55.1, 42.8)
   * - outn
     - 40 fF
     - 54.9 fF
     - 55.0 fF
     - 109.8 fF
     - 103.9 fF (54.9, 49.0)
   * - inp
     - 10 fF
     - 7.5 fF
     - 9.4 fF
     - 16.9 fF
     - 18.8 fF (9.5, 9.2)
   * - inn
     - 10 fF
     - 7.5 fF
     - 9.6 fF
     - 17.1 fF
     - 19.2 fF (9.5, 9.7)

The gate loads MC1 and MC2 widen the PMOS cascode row by 4.14 um, and the columns to the right of the replica devices move out by as much. The tracks of the fold nodes and outputs that run out to boost_p and to the CMFB grow with them, so the routing part rose by 0.7 fF on each fold node, 1.9 fF on outp and 2.2 fF on outn against the drawing without the gate loads (20.0, 30.1, 45.8 and 52.8 fF).

The inputs matter most, because the feedback factor Cs/(Cs+Cx) of the hold configuration must be 0.75 or more with the extracted core. The first drawing of the L 0.15 input pair, with the routing of the drawing before it, gave 22.9 fF on inp and 23.1 fF on inn, and the ota_ac testbench printed a feedback factor of 0.7475 at ff_hot. Three changes of the input routing were kept, each measured with the split above. Moving the tail trunk from 1.2 um to 2.8 um beyond the inp trunk cut inp to 21.8 fF. Drawing both input trunks on metal4 cut inp to 20.1 fF and inn to 21.1 fF. Flipping the second input row, so that the input trunks end between the rows instead of above the second, cut inp to 18.8 fF and inn to 19.2 fF (19.3 fF after the metal3 landing pads of the trunk vias were enlarged for the minimum-area rule). A second free track between the inp and inn gate tracks was also tried. It cut the coupling between the inputs from 2.6 fF to 2.2 fF but added 0.4 fF to inp and 0.9 fF to inn against vss, so it was not kept. Removing the vbcm replica took the gates of M22 and M23 off the inputs and cut the device part of each input from 9.5 fF to 7.5 fF.

The feedback factor printed by the ota_ac testbench is given below. The extracted row is from ``signoff run signoff/ota.toml`` and the schematic row from ``signoff sim signoff/comtrah.toml ota_ac --schematic --samples 0``.

.. list-table::
   :header-rows: 1

   * - Netlist of ota
     - tt
     - ss_cold
     - ff_hot
   * - extracted
     - 0.8082
     - 0.8282
     - 0.7848
   * - schematic
     - 0.8219
     - 0.8415
     - 0.7979

The design target of 0.75 is met at every corner, at ff_hot with a margin of 0.035. The gate loads MC1 to MC4 lowered the ff_hot figure from 0.7862 to 0.7848 extracted and from 0.7998 to 0.7979 on the schematic, so the drop comes from the devices and not from their wiring. With the vbcm replica the ff_hot figures were 0.7527 extracted and 0.7639 on the schematic. The schematic figure rose by about as much as the extracted one, so the rise comes from the gate capacitance of M22 and M23 and not from the wiring.

The inputs still miss their target. Their largest partners are vss (9.2 fF on inp and 9.7 fF on inn), each other (2.5 fF) and tail (2.1 and 1.8 fF). The device part of the fold nodes grew from 73.9 fF to 123.1 fF with the L 0.15 input pair in single fingers and the larger PMOS cascodes. Its largest partners in the device cells are vdd (26.0 fF), the substrate (21.6 fF), tail (19.8 fF), the output of the same side (17.1 fF) and the other fold node (14.6 fF). Summed by the same script, the booster outputs carry 53 to 61 fF each (61.3 fF on gpp, 59.3 fF on gpn, 57.1 fF on gnp and 53.3 fF on gnn), 19.1 fF of it between gpp and gpn and 21.6 fF between gnp and gnn. Before the gate loads were drawn they carried 43 to 58 fF. The gnp and gnn gate tracks now run side by side out to MC3 and MC4, which adds most of the rise on those two nets. The outputs load vbcm unequally, with 13.8 fF from outn and 3.8 fF from outp (9.6 fF and 1.4 fF in the replica drawing). vbcm carries 122.7 fF in all, 68.2 fF of it to vss.

Every T&H, OTA and loop testbench of signoff/comtrah.toml simulates this extracted ota, and its own estimated wire loads have left the testbenches.

The rows that simulate ota, on its extracted netlist (``signoff run signoff/comtrah.toml``) and on its schematic (``signoff sim signoff/comtrah.toml BENCH --schematic --samples 0``), with the other cells as schematics in both, are given below. These figures are from the replica drawing and its schematic, with the vbcm replica in place of the buffer and without the gate loads MC1 to MC4.

.. list-table::
   :header-rows: 1
   :widths: 22 14 16 16 16 16

   * - Row
     - Limit
     - Netlist of ota
     - tt
     - ss_cold
     - ff_hot
   * - settle
     - 0.49 mV max
     - extracted / schematic
     - 0.044 / 0.005 mV
     - 0.060 / 0.077 mV
     - 0.055 / 0.002 mV
   * - sfdr
     - 60 dB min
     - extracted / schematic
     - 91.8 / 103.1 dB
     - 79.0 / 78.5 dB
     - 88.9 / 96.9 dB
   * - ota_gain
     - 70 dB min
     - extracted / schematic
     - 89.4 / 89.3 dB
     - 92.8 / 92.8 dB
     - 83.3 / 83.3 dB
   * - feedthrough
     - -65 dB max
     - extracted / schematic
     - -82.0 / -82.0 dB
     - -84.4 / -84.5 dB
     - -80.6 / -80.7 dB
   * - loop_pm
     - 60 deg min
     - extracted / schematic
     - 69.8 / 77.3 deg
     - 75.7 / 83.6 deg
     - 63.6 / 70.8 deg
   * - cm_pm
     - 45 deg min
     - extracted / schematic
     - 101.2 / 100.7 deg
     - 105.5 / 105.5 deg
     - 101.0 / 100.3 deg
   * - boost_n_pm, boost_p_pm
     - 45 deg min
     - extracted / schematic
     - 52.5, 46.7 / 49.8, 55.0 deg
     - 50.6, 47.6 / 49.2, 55.1 deg
     - 55.1, 46.2 / 50.8, 54.5 deg
   * - boost_n_low, boost_n_high
     - 1 min
     - extracted / schematic
     - 1.77, 3.04 / 4.03, 2.15
     - 1.76, 2.94 / 4.03, 2.08
     - 1.70, 3.30 / 3.79, 2.33
   * - boost_p_low, boost_p_high
     - 1 min
     - extracted / schematic
     - 1.13, 4.74 / 1.54, 5.63
     - 1.15, 4.51 / 1.63, 5.16
     - 1.08, 5.20 / 1.37, 6.44
   * - boost_n_cm_pm, boost_p_cm_pm
     - 45 deg min
     - extracted / schematic
     - 80.4, 83.6 / 70.8, 84.2 deg
     - 84.5, 84.0 / 76.1, 84.4 deg
     - 77.7, 83.5 / 66.8, 84.2 deg
   * - noise (stretch)
     - 250 uV max
     - extracted / schematic
     - 188.4 / 186.1 uV
     - 178.5 / 177.9 uV
     - 217.4 / 214.4 uV

With the extracted wiring on the fold nodes and booster outputs the booster unity-gain frequencies are about half those of the schematic, which moves the boost ratios toward the closed-loop bandwidth. The SFDR is lower with ota extracted at tt and ff_hot, with the third harmonic still the largest spur, and the cause of that drop was not isolated. Every row still holds.

Sign-off
--------

``signoff run signoff/ota.toml`` passes drc (the kit's KLayout deck and Magic's full rules), lvs (80 devices and 16 ports) and pex (3155 fF of wiring), and the row ota_gain, which simulates the extracted ota with its hold-phase load (ota_ac testbench):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - ota_gain
     - 70 dB min
     - 90.00 dB
     - 93.72 dB
     - 83.86 dB

The bias cell and the switches tg_fb, tg_in, tg_rst, tg_out and tg_cm of the hold configuration are not drawn. ``make layout`` writes their schematic netlists as plain subcircuits to build/layout/hold_fixtures.spice, which the configuration adds to every simulation through ``spice.include``, so the testbench runs the extracted ota inside schematic fixtures. Listing those cells in the library with an empty layout instead makes the row fail as judged on the schematic, since they have no layout.

The configuration also plants tests/faults/ota_cmfb_cap_reversed.patch, which draws the CMFB capacitor C3 with its plates reversed, and lvs catches it. One whole ``signoff run signoff/ota.toml`` takes about 48 s on two cores (``-j 2``), and 76 s of CPU time. Antennas and metal density are not checked.
