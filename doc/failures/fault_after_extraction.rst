Planted cascode-bias fault no longer caught after ota1 was drawn
================================================================

What was seen
-------------
Once ota1 got its layout key, every bench simulated its extracted netlist. The
planted fault ota1_cascode_bias still patched only the schematic (the
cascode gates on vb_cm instead of vbp_casc), so the simulated circuit did not
change and the fault check of ``signoff run signoff/girdlesigma.toml`` failed:
no item of ota1_dc_gain went from pass to fail.

Cause
-----
The fault planted its slip in a view that the benches no longer read.

Fix
---
The patch now makes the same slip in the schematic and in the layout script
(the PMOS cascode fingers take vb_cm as their gate net), and the fault entry
rebuilds the layout (``make -B layout``) before the benches run. LVS of the
patched copy passes, as it should for a slip made in both views. Run with the
fix (``signoff run signoff/girdlesigma.toml --only faults``, ota1 extracted):
ota1_dc_gain fell to 52.8, 50.7 and 53.87 dB at tt, ss_cold and ff_hot against
its limit of 60 dB.
