Layout of the first OTA
=======================

The first OTA (ota1) is drawn as one flat cell, ``ota1``, with its
common-mode feedback, its trim DAC and the transmission gates of the feedback
inside it. ``layout/ota1.py`` writes the cell with gdstk
to ``build/layout/ota1.gds`` (``make layout``), with the device rows, guard
rings and tracks of ``layout/devices.py`` and the CMFB of ``layout/cmfb.py``, and ``signoff/ota1.toml``
checks it with DRC in Magic and KLayout, netgen LVS against
``design/ota1.sp`` and C-only extraction in Magic. Every bench of
``signoff/girdlesigma.toml`` that uses ota1 simulates the extracted netlist.

.. image:: ota1_layout.png

The picture comes from ``make layout-png``, which draws the GDS in KLayout
with the kit's layer colours and hides the implants and wells.

Floorplan
---------

The devices stand in horizontal rows, each inside its own guard ring. NMOS
rows have a p-tap ring on vss, PMOS rows an n-tap ring on vdd in their own
n-well. Each row has its source and drain tracks (met2) below it and its gate
tracks above it, and every strip or gate bar reaches its track by a met1 stub.
A met3 column per net, left of the rows, joins the tracks of different rows,
and the ports are labelled on these columns (met3 label and pin purposes).

.. list-table::
   :header-rows: 1

   * - Row, from the bottom
     - Contents
     - Matching
   * - tail and input pair
     - tail, 4 fingers of 20/1 um, the cascode-gate diode, and to their right
       xinp and xinn, 4 fingers of 20/2.5 um each
     - the pair ABBA twice, dummies at both ends of the tail and of the pair
   * - NMOS cascodes
     - xcnp and xcnn, 2 fingers of 4.25/0.5 um each
     - A-B-A, dummies
   * - trim switches
     - the ten 1/0.15 um switches, one diffusion a bit
     -
   * - trim DAC, four rows
     - 36 units of 2/4 um: bits 4 to 0, the fixed unit and the four units of the cascode-gate source
     - point-symmetric about the array's centre, dummies
   * - PMOS cascodes
     - xcpp and xcpn, 4 fingers of 8/0.5 um each
     - A-B-A, dummies
   * - lower loads
     - xlbp and xlbn, 18 fingers of 2.35/0.5 um each
     - A-B-A, dummies
   * - upper loads
     - xlap and xlan, 18 fingers of 2.35/1 um each
     - ABBA nine times sharing vdd, dummies
   * - CMFB pfets, CMFB nfets
     - the 16 transmission gates, one 10 um nfet and one 20 um pfet finger each
     -
   * - MIM capacitors
     - the eight 7.75 um units of the CMFB in two rows
     - p and n sides, and the sense pairs, share a centroid

Every dummy sits on a diffusion of its own with all its terminals on the
supply, so that LVS drops it (see the note on the dummy fingers in
``doc/failures``). In the trim DAC the single units of bit 1 lie on one
diagonal of the array and bit 0 and the fixed unit on the other, and the
other bits and the cascode-gate source are centred exactly. ``make test``
checks these centroids and the drawn widths against the table of sizes.

Sizes
-----

The sizes of the drawn devices are kept in the table ``SIZES`` at the top of
``layout/ota1.py`` (total width, length and number of fingers). A resize of
the schematic is a change of one line there. A width that does not split into
fingers on the 5 nm grid is refused. LVS compares the merged widths with the
schematic within 1%.

Magic extracts one device for every gate finger, and the transient benches
spend most of their time evaluating devices, so the rows use few, wide
fingers. The schematic gives every device of ota1 the same nf as the drawing,
with its junction areas and perimeters for that finger count, so that the
schematic and the extracted netlist agree (``make test`` compares them). The
composite loads keep 18 fingers a side, because each finger must be as wide
as the one-finger replica in the bias block that makes vb_cm. The threshold
of pfet_01v8 depends on the finger width (see the note on wide load fingers
in ``doc/failures``). The extracted ota1 has 207 MOS devices, 32 of them
dummies.

Results
-------

The figures below come from ``signoff run signoff/ota1.toml`` and from
``signoff sim signoff/girdlesigma.toml`` (with ``--schematic`` for the
schematic column) at commit ec24922, one corner a run.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, Magic full rules and the kit's KLayout deck
     - no violation
   * - LVS, netgen
     - match
   * - Area (bounding box)
     - 19,460 um^2 (95.6 x 203.6 um)
   * - Wiring capacitance, extracted
     - 1490 fF in all, of which 575 fF on vdd and 584 fF on vss
   * - Extracted devices
     - 207 MOS (175 without the dummies) and 8 MIM capacitors
   * - Extraction
     - 2 to 3 s of CPU
   * - Planted fault ``ota1_cascode_wrong_side``
     - caught by LVS

Extracted wiring capacitance of the signal nets:

.. list-table::
   :header-rows: 1

   * - Net
     - fF
     - Net
     - fF
   * - dp
     - 48
     - dn
     - 69
   * - outp
     - 87
     - outn
     - 91
   * - inp
     - 24
     - inn
     - 23
   * - lp
     - 47
     - ln
     - 42
   * - map
     - 45
     - man
     - 52
   * - tail
     - 32
     - cmfb
     - 138

dn carries 21 fF more than dp because the fixed trim unit, in the third row of
the trim DAC, drains into it, so its column runs further up.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Schematic
     - Extracted
   * - DC gain, least over +-0.5 V (ota1_gain)
     - tt
     - 76.2 dB
     - 76.2 dB
   * -
     - ss_cold
     - 75.1 dB
     - 74.8 dB
   * -
     - ff_hot
     - 75.4 dB
     - 75.6 dB
   * - Phase margin, lower of both phases (ota1_loop)
     - tt
     - 76.8 deg
     - 76.3 deg
   * -
     - ss_cold
     - 77.7 deg
     - 77.2 deg
   * -
     - ff_hot
     - 76.5 deg
     - 75.9 deg
   * - Unity-gain frequency in phase 1 (ota1_loop)
     - tt
     - 13.5 MHz
     - 12.1 MHz
   * -
     - ss_cold
     - 15.8 MHz
     - 14.7 MHz
   * -
     - ff_hot
     - 12.7 MHz
     - 11.3 MHz
   * - ota1 supply current (ota1_gain)
     - tt
     - 19.9 uA
     - 19.9 uA
   * -
     - ss_cold
     - 20.6 uA
     - 20.5 uA
   * -
     - ff_hot
     - 20.2 uA
     - 20.3 uA
   * - First integrator settling error (settling)
     - tt
     -
     - 0.012%
   * -
     - ss_cold
     -
     - 0.0097%
   * -
     - ff_hot
     - 0.046%
     - 0.0045%

The schematic figures are without the estimated wire loads, which the
schematic lost when the layout came. The extracted unity-gain frequency is
7 to 11% lower, from the wiring on the outputs.

With the earlier rows (8 fingers in the tail, the input pair and each PMOS
cascode, 2 in each CMFB switch, and the tail and the pair in rows of their
own) the extracted ota1 had 259 devices, covered 18,300 um^2 (96.4 x
189.9 um) and carried 1487 fF of wiring capacitance. The 20 um fingers of the
tail, the pair and the CMFB switches make their rows taller, so the tail and
the pair now share one row. In two side-by-side runs on one thread each, the
extracted ``settling`` deck at tt took 134 s of ngspice CPU with the earlier
rows and 115 s with these.
