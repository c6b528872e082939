Reset bench of the second OTA on the extracted netlist
======================================================

What was seen
-------------
Once ota2 had its layout key in ``signoff/girdlesigma.toml``, the
``ota2_reset`` bench gave no value (``signoff sim signoff/girdlesigma.toml
ota2_reset --corner ss_cold``). ngspice stopped with ``no such vector
vdsat_inp``, and ``ota2_reset_triode`` was not measured.

Cause
-----
The bench read the saturation voltage of the input pair and of the NMOS
cascodes through each device's own vector
(``@m.xint2.xota.xinp.msky130_fd_pr__nfet_01v8[vdsat]``). The extracted
netlist has one device a finger, numbered by Magic, so those instances do not
exist in it. Its nets keep the schematic's names.

Fix
---
The bench now places a replica of each of the four devices, with the
schematic's size, and drives its terminals from behavioural copies of the real
gate, source and drain voltages, with the bulk on ground. The copies draw no
current from the circuit, so the replica's vdsat is the device's own. vds is
still read from the nets, as before.

On the schematic at ss_cold and 1.98 V, the replicas' vdsat equalled the
devices' own vectors at every point of the record (xinp and xcnp compared). A
replica of one drawn finger of the pair (9/2.5 um) differed by at most
0.16 mV.

=========  =====================  =====================  ======================
Corner     Triode cycles          Least margin (mV)      Settled margin (mV)
=========  =====================  =====================  ======================
tt         0 (0)                  94.94 (94.96)          96.95 (96.99)
ss_cold    0 (0)                  79.74 (82.48)          81.41 (84.22)
ff_hot     0 (0)                  100.2 (97.53)          103.1 (100.5)
=========  =====================  =====================  ======================

The figures are from ``signoff sim signoff/girdlesigma.toml ota2_reset
--corner CORNER`` on the extracted ota2, at 1.98 V, and the schematic's from
the same run with ``--schematic`` in parentheses. The schematic's margins are
6 to 8 mV below those in the note on the second OTA's input pair in triode,
because the tail, the pair and the cascodes now have two fingers each, as
drawn, and the estimated wire loads are gone. The schematic before these
changes gave 88.71 mV at ss_cold in the same run.
