Layout of the first OTA
=======================

The first OTA (ota1) is the only drawn block. It is drawn as one flat cell,
``ota1``, with its common-mode feedback, its trim DAC and the transmission
gates of the feedback inside it. ``layout/ota1.py`` writes the cell with gdstk
to ``build/layout/ota1.gds`` (``make layout``), and ``signoff/ota1.toml``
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
   * - tail
     - tail, 8 fingers of 10/1 um, and the cascode-gate diode
     - dummies at both ends
   * - input pair
     - xinp and xinn, 8 fingers of 10/2.5 um each
     - ABBA four times, dummies at both ends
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
     - xcpp and xcpn, 8 fingers of 4/0.5 um each
     - A-B-A, dummies
   * - lower loads
     - xlbp and xlbn, 18 fingers of 2.35/0.5 um each
     - A-B-A, dummies
   * - upper loads
     - xlap and xlan, 18 fingers of 2.35/1 um each
     - ABBA nine times sharing vdd, dummies
   * - CMFB pfets, CMFB nfets
     - the 16 transmission gates, 2 fingers each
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

Results
-------

The figures below come from ``signoff run signoff/ota1.toml`` and from
``signoff sim signoff/girdlesigma.toml`` at commit d0df835.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, Magic full rules and the kit's KLayout deck
     - no violation
   * - LVS, netgen
     - match
   * - Area (bounding box)
     - 18,300 um^2 (96.4 x 189.9 um)
   * - Wiring capacitance, extracted
     - 1486 fF in all, of which 540 fF on vdd and 576 fF on vss
   * - Extraction
     - 2.5 to 3 s of CPU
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
     - 49
     - dn
     - 67
   * - outp
     - 84
     - outn
     - 89
   * - inp
     - 30
     - inn
     - 26
   * - lp
     - 46
     - ln
     - 43
   * - map
     - 45
     - man
     - 52
   * - tail
     - 49
     - cmfb
     - 131

dn carries 18 fF more than dp because the fixed trim unit, in the third row of
the trim DAC, drains into it, so its column runs further up.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Schematic
     - Extracted
   * - DC gain, least over +-0.5 V (ota1_gain)
     - tt
     - 75.8 dB
     - 76.4 dB
   * -
     - ss_cold
     - 74.7 dB
     - 75.0 dB
   * -
     - ff_hot
     - 75.2 dB
     - 75.8 dB
   * - Phase margin, lower of both phases (ota1_loop)
     - tt
     - 77.0 deg
     - 76.3 deg
   * -
     - ss_cold
     - 78.0 deg
     - 76.8 deg
   * -
     - ff_hot
     - 76.6 deg
     - 76.0 deg
   * - Unity-gain frequency in phase 1 (ota1_loop)
     - tt
     - 13.7 MHz
     - 12.0 MHz
   * -
     - ss_cold
     - 16.3 MHz
     - 14.7 MHz
   * -
     - ff_hot
     - 12.8 MHz
     - 11.4 MHz
   * - ota1 supply current (ota1_gain)
     - tt
     - 20.0 uA
     - 19.7 uA
   * -
     - ss_cold
     - 20.8 uA
     - 20.1 uA
   * -
     - ff_hot
     - 20.3 uA
     - 20.3 uA
   * - First integrator settling error (settling)
     - ff_hot
     - 0.31%
     - 0.19%

The schematic figures are without the estimated wire loads, which the
schematic lost when the layout came. The extracted unity-gain frequency is
10 to 12% lower, from the wiring on the outputs and from 3% less tail current
at ss_cold. Most of that current difference comes from the fingers: the
schematic gives the tail and the input pair as single 80 um devices, and with
nf=8 on them (and on the cascodes) the schematic draws 20.3 uA at ss_cold.
