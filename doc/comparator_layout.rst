Layout of the comparator
========================

The comparator is drawn as one flat cell, ``comparator``, which holds the
StrongARM latch with its precharge switches, the two inverter pairs that
buffer the latch nodes and the NAND set-reset latch. ``layout/comparator.py``
writes the cell with gdstk to ``build/layout/comparator.gds`` (``make
layout``), with the drawing primitives of ``layout/devices.py``.
``signoff/comparator.toml`` checks it with DRC in Magic and KLayout, netgen
LVS against ``design/comparator.sp``, C-only extraction in Magic and the
comparator_decisions row at the three corners on the extracted netlist. Every
bench of ``signoff/girdlesigma.toml`` that uses the comparator simulates the
extracted netlist.

.. image:: comparator_layout.png

The picture comes from ``make layout-png``.

Floorplan
---------

The devices stand in two rows, NMOS below and PMOS above, each inside its own
guard ring (a p-tap ring on vss, an n-tap ring on vdd in the row's n-well).
Both rows are mirrored about a vertical axis through the middle of the input
pair. As in ota1, the source and drain tracks (met2) run below each row and
the gate tracks above it, met1 stubs reach them, and met3 columns join the
tracks of the two rows. The ports are labelled on their columns (met3 label
and pin purposes) in the order of the subcircuit: inp, inn, clk, outp, outn,
vdd, vss.

.. list-table::
   :header-rows: 1

   * - Row
     - Left half, from the edge to the axis
   * - NMOS
     - xopna and xopnb on one diffusion sharing opmid, xbuf2an, xbuf1an,
       xlna, a dummy, xinp, a dummy, one finger of xtail
   * - PMOS
     - xoppa and xoppb on one diffusion sharing outp, xbuf2ap, xbuf1ap, xlpa,
       xrla and xrsa on one diffusion sharing vdd

The right half is the mirror image with the devices and nets of the other side
(xinn, xlnb, sideb, latchb and so on). Every device is one finger of its
schematic size, except the tail, which is drawn as two mirrored 1 um fingers,
one on each side of the axis. LVS merges them into the schematic's 2 um
device. The dummies beside each input device have its size and sit on
diffusions of their own with every terminal on vss, so LVS drops them (see the
note on the dummy fingers of the first OTA's layout).

Symmetry
--------

Every track and column of one side's net has a mirror image that carries the
mirrored net. The nets of a pair (sidea and sideb, seta and setb, setab and
setbb, inp and inn) share one lane, each on its own side of the axis, and their
columns stand at mirrored places. clk, vdd and vss have a column on each side,
and the axis itself carries no column.

The latch nodes and the outputs are cross-coupled, so each such pair must cross
the axis above both rows. A crossing pair takes two lanes. Each lane holds the
left part of one net and the mirrored part of the other, and the nets swap
lanes at the axis, one staying on met2 and the other dipping to met1. This
crossover is the only part of the drawing that is not a mirror image. The net
that stays on met2 above the NMOS row dips to met1 above the PMOS row, so that
the two crossovers of a pair balance. The crossing lanes lie furthest from
their row, away from the clk tracks, with a supply lane on each side.

The extracted latch nodes differ by 0.02 fF out of 18.0 fF, the outputs by
0.01 fF, and the other pairs by less than 0.001 fF. The coupling from clk to
latcha and to latchb differs by 0.3%. The remaining difference comes from the
crossovers. The latch is sensitive to it, because the offset bench reads
-0.20 mV at tt on the extracted comparator (see the note on the comparator's
offset from its first drawing).

``make test`` checks the script. Every device must have its mirror partner of
the same size at the mirrored place, and every wire more than 0.78 um from the
axis must have the mirrored net's wire at the mirrored place. The nets of each
pair must have the same drawn metal length within 1% (the crossovers make
latcha and outp 0.5 um longer than their partners). The drawn widths and
lengths must follow the schematic, and the ports must be labelled in the
subcircuit's order.

Results
-------

The figures below come from ``signoff run signoff/comparator.toml`` and from
``signoff sim signoff/girdlesigma.toml comparator --corner CORNER`` and
``signoff sim signoff/girdlesigma.toml comparator_offset --corner tt`` at
commit c0db1ca, one corner a run. The schematic column comes from the same
benches with ``signoff/girdlesigma.toml`` as it was before the comparator's
layout key was added, on the schematic without its estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, Magic full rules and the kit's KLayout deck
     - no violation
   * - LVS, netgen
     - match, 27 devices and 7 ports
   * - Area (bounding box)
     - 903 um^2 (30.93 x 29.20 um)
   * - Wiring capacitance, extracted
     - 118.1 fF in all, of which 13.2 fF lies between vdd and vss
   * - Extracted devices
     - 32 MOS (27 after LVS merges the tail's fingers and drops the 4 dummies)
   * - Extraction
     - about 1 s

Extracted wiring capacitance of each signal net, to every other net:

.. list-table::
   :header-rows: 1

   * - Net
     - fF
     - Net
     - fF
   * - sidea
     - 6.99
     - sideb
     - 6.99
   * - latcha
     - 18.02
     - latchb
     - 18.04
   * - seta
     - 8.45
     - setb
     - 8.45
   * - setab
     - 8.39
     - setbb
     - 8.39
   * - outp
     - 18.90
     - outn
     - 18.91
   * - inp
     - 1.40
     - inn
     - 1.40
   * - clk
     - 6.15
     - tail
     - 5.34

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Schematic
     - Extracted
   * - Wrong decisions at +-1 mV and at full swing (comparator)
     - every corner
     - 0
     - 0
   * - Longest delay from the clock to the outputs (comparator)
     - tt
     - 1.05 ns
     - 3.10 ns
   * -
     - ss_cold
     - 1.65 ns
     - 5.88 ns
   * -
     - ff_hot
     - 0.80 ns
     - 2.48 ns
   * - Supply current (comparator)
     - tt
     - 0.072 uA
     - 0.225 uA
   * -
     - ss_cold
     - 0.062 uA
     - 0.192 uA
   * -
     - ff_hot
     - 0.215 uA
     - 0.400 uA
   * - Offset, dither mean (comparator_offset)
     - tt
     - -0.10 mV
     - -0.20 mV
   * - Hysteresis (comparator_offset)
     - tt
     - 0.02 mV
     - 0.22 mV
   * - Step of the bench near the switching point (comparator_offset)
     - tt
     - 0.20 mV
     - 0.22 mV

The offset bench resolves about one step, so both offsets and the extracted
hysteresis lie within one step of zero. With the 5 fF output loads that the
schematic carried before the layout, the same benches gave an offset of
0.04 mV and a hysteresis of 0.04 mV at tt, and a delay of 0.84 ns and
0.22 uA at ff_hot.

The wiring makes the decision two to four times slower and raises the supply
current by 0.13 to 0.19 uA, because the latch nodes and the outputs each carry
about 18 fF of wiring against a few fF of gates. The decision is taken at the rising edge of the comparator's clock and
used in the following phase 2, so even the 5.88 ns at ss_cold leaves most of
the phase.
