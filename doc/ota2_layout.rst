Layout of the second OTA
========================

The second OTA (ota2) is drawn as one flat cell, ``ota2``, with its
common-mode feedback and the transmission gates of the feedback inside it.
``layout/ota2.py`` writes the cell with gdstk to ``build/layout/ota2.gds``
(``make layout``). It takes the device rows, guard rings and tracks from
``layout/devices.py`` and the CMFB's switches and MIM units from
``layout/cmfb.py``, which ota1's script uses too, and adds its own rows,
column order and port list. ``signoff/ota2.toml`` checks the cell with DRC in Magic
and KLayout, netgen LVS against ``design/ota2.sp`` and C-only extraction in
Magic, and runs ``ota2_gain`` on the extracted netlist at the three corners.
Every bench of ``signoff/girdlesigma.toml`` that uses ota2 simulates the
extracted netlist.

.. image:: ota2_layout.png

The picture comes from ``make layout-png``.

Floorplan
---------

The rows are built as in ota1. Each row of devices has its own guard ring
(a p-tap ring on vss for NMOS, an n-tap ring on vdd in its own n-well for
PMOS), its source and drain tracks (met2) below it and its gate tracks above
it. A met3 column per net, left of the rows, joins the tracks of different
rows, and every port is labelled on its column with the met3 label and pin
purposes. The columns of each differential pair stand on either side of one
other net (outp, cmfb, outn and inp, vbn_tail, inn, for example), so that both
halves have the same neighbours.

.. list-table::
   :header-rows: 1

   * - Row, from the bottom
     - Contents
     - Matching
   * - tail and input pair
     - tail, 2 fingers of 10/1 um, the cascode-gate diode (0.42/8 um), and to
       their right xinp and xinn, 2 fingers of 9/2.5 um each
     - the pair ABBA, dummies at both ends of the tail and of the pair
   * - NMOS cascodes
     - xcnp and xcnn, 2 fingers of 2/0.5 um each
     - A-B-A, a dummy between the sections and at both ends
   * - PMOS cascodes and cascode-gate source
     - xcpp and xcpn, 2 fingers of 3.75/0.5 um each, and xcsrc, 4 fingers of
       2/4 um
     - A-B-A as above, dummies at both ends of xcsrc
   * - lower loads
     - xlbp and xlbn, 5 fingers of 2.35/0.5 um each
     - eleven slots, see below
   * - upper loads
     - xlap and xlan, 5 fingers of 2.35/1 um each
     - the same slots
   * - CMFB pfets, CMFB nfets
     - the 16 transmission gates, one 20 um pfet and one 10 um nfet finger
       each
     -
   * - MIM capacitors
     - the eight 7.75 um units of the CMFB in two rows
     - p and n sides, and the sense pairs, share a centroid

Every dummy sits on a diffusion of its own with all its terminals on the
supply, so that LVS drops it (see the note on the dummy fingers of ota1).

Five fingers a side cannot share a centroid in one row of equal pitch, so each
load finger stands on a diffusion of its own, in eleven slots of equal pitch
with a dummy in the middle slot, in the order ``ABABBDABAAB`` (A is the
positive side). The slots of each side add up to five times the middle slot,
so a linear gradient cancels. A quadratic one does not: the squared distances
from the middle add up to 60 slots squared for A and 50 for B. ``make test``
checks every matched pair's centroid in the drawing.

Sizes
-----

The drawn sizes are kept in the table ``SIZES`` at the top of
``layout/ota2.py`` (total width, length and number of fingers). The schematic
gives every device the same nf as the drawing, with its junction areas and
perimeters for that finger count. The tail, the input pair and both cascodes
have 2 fingers each. The loads keep 5 fingers a side of 2.35 um, the width of
the bias block's replica that makes vb_cm (see the note on wide fingers in the
composite loads of ota1). ``make sizing-report`` gives every IC label of ota2
within 1.6% of the tables with these finger counts. The schematic no longer
carries estimated wire loads.

Results
-------

The figures below come from ``signoff run signoff/ota2.toml`` and from
``signoff sim signoff/girdlesigma.toml ota2_gain ota2_loop ota2_noise
--corner tt,ss_cold,ff_hot`` and ``... ota2_reset --corner tt,ss_cold,ff_hot``
(with ``--schematic`` for the schematic column) at commit 88704e2.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, Magic full rules and the kit's KLayout deck
     - no violation
   * - LVS, netgen
     - 53 devices and 16 ports match
   * - Area (bounding box)
     - 11,372 um^2 (82.8 x 137.4 um)
   * - Wiring capacitance, extracted
     - 848 fF in all, of which 257 fF on vdd and 318 fF on vss
   * - Extracted devices
     - 91 MOS (71 without the dummies) and 8 MIM capacitors
   * - Extraction
     - under 2 s

Extracted wiring capacitance of the signal nets, summed over every
capacitor on the net:

.. list-table::
   :header-rows: 1

   * - Net
     - fF
     - Net
     - fF
   * - dp
     - 20
     - dn
     - 23
   * - outp
     - 74
     - outn
     - 76
   * - inp
     - 11
     - inn
     - 11
   * - lp
     - 22
     - ln
     - 23
   * - map
     - 23
     - man
     - 28
   * - tail
     - 11
     - cmfb
     - 112

The tracks within a row are ordered by net name, so some couplings differ
between the halves. outn couples 10.1 fF to the CMFB node obp and outp 0.7 fF
to obn, and casc_gate couples 5.4 fF to dn and 2.2 fF to dp.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Schematic
     - Extracted
   * - DC gain, least over +-0.5 V (ota2_gain)
     - tt
     - 77.38 dB
     - 77.38 dB
   * -
     - ss_cold
     - 76.27 dB
     - 76.01 dB
   * -
     - ff_hot
     - 76.89 dB
     - 77.06 dB
   * - Phase margin, lower of both phases (ota2_loop)
     - tt
     - 82.51 deg
     - 82.91 deg
   * -
     - ss_cold
     - 88.63 deg
     - 89.98 deg
   * -
     - ff_hot
     - 82.36 deg
     - 82.86 deg
   * - Unity-gain frequency in phase 1 (ota2_loop)
     - tt
     - 8.55 MHz
     - 6.76 MHz
   * -
     - ss_cold
     - 11.1 MHz
     - 9.23 MHz
   * -
     - ff_hot
     - 8.01 MHz
     - 6.25 MHz
   * - ota2 supply current (ota2_gain)
     - tt
     - 4.92 uA
     - 4.92 uA
   * -
     - ss_cold
     - 5.05 uA
     - 5.02 uA
   * -
     - ff_hot
     - 5.04 uA
     - 5.06 uA
   * - Least vds less vdsat of the pair after reset at 1.98 V (ota2_reset)
     - tt
     - 94.96 mV
     - 94.94 mV
   * -
     - ss_cold
     - 82.48 mV
     - 79.74 mV
   * -
     - ff_hot
     - 97.53 mV
     - 100.2 mV
   * - In-band input noise, 4 kHz (ota2_noise)
     - tt
     - 5.01e-10 V^2
     - 5.08e-10 V^2

The extracted unity-gain frequency is 17 to 22% lower. The outputs carry 74
and 76 fF of wiring, against the 5 fF each that the schematic's estimate gave
them. No cycle after reset finds the pair in triode, on the schematic or
extracted. The bias block's share of the extracted in-band noise is 0.3% at
every corner, against nil on the schematic, where every bias net meets both
halves alike.

The modulator, start-up, agreement and model benches were not run with the
extracted ota2 for these figures.
