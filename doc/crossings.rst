Crossings
=========

Each block's shortest bench was run once, with ota1 extracted and the other
blocks on their schematics, at the crossings that the specification's supply,
temperature and passive ranges allow. This
file is written by ``benches/crossings.py`` from that run, so do not edit it
by hand. It was made by ``make crossings CORES=2``, and the verdicts are those that
``signoff sim`` printed at each crossing.

Corners
-------

====================  ================================================
Crossing              Process, supply, temperature, passives
====================  ================================================
ss_cold               ss, 1.62 V, -40 C, resistors and capacitors high
ff_hot_low_supply     ff, 1.62 V, 85 C, resistors and capacitors low
ss_cold_low_passives  ss, 1.62 V, -40 C, resistors and capacitors low
ff_hot_high_passives  ff, 1.98 V, 85 C, resistors and capacitors high
====================  ================================================

Rows
----

ss_cold
~~~~~~~

============================================================================================================================  ===========  ===========  ==============================
Row                                                                                                                           Limit        Value        Verdict
============================================================================================================================  ===========  ===========  ==============================
First OTA DC gain, least over the first integrator's output swing (+-0.5 V differential), extracted                           at least 60  74.8 dB      met on the schematic
First OTA DC gain at the worst corner, extracted (stretch)                                                                    at least 66  74.8 dB      met on the schematic (stretch)
First OTA phase margin with its integrator load, extracted                                                                    at least 55  77.15 deg    met on the schematic
Second OTA phase margin with its integrator load                                                                              at least 55  88.85 deg    met on the schematic
From the end of the supply ramp, both integrators' output common modes within 25 mV of target and staying there               at most 40   10.021 us    met on the schematic
Second OTA DC gain, least over +-0.5 V differential output                                                                    at least 50  76.81 dB     met on the schematic
vcm_in buffer phase margin with the sampling capacitors' top plates and its decoupling, lower of both phases                  at least 55  63.1 deg     met on the schematic
First integrator after one phase 2 at the worst step (|u - y| = 1.5), against the same step settled over a long phase         at most 0.1  0.0097632 %  met on the schematic
Transmission gates of the first sampling capacitor over 0.4 to 1.4 V: on-resistance times capacitance, as a share of a phase  at most 0.1  0.09108      met on the schematic
Clock generator: least gap between phase 1 and phase 2                                                                        at least 5   12.32 ns     met on the schematic
Clock generator: largest delay from a clock edge to the phase edges                                                           at most 50   23.74 ns     met on the schematic
Clock generator: least lead of the early phases' falling edges                                                                at least 3   8.626 ns     met on the schematic
Comparator: wrong decisions at +-1 mV and at full swing                                                                       at most 0    0            met on the schematic
Second integrator released from reset: cycles in which the second OTA's input pair has vds below vdsat at a phase end         at most 0    0 cycles     met on the schematic
============================================================================================================================  ===========  ===========  ==============================

Figures:

::

   ota1_gain ss_cold: idd_ota1_ua=20.46, idd_bias_ua=5.2365, vcm_in_mv=840.45, vcm_out_mv=900, vb_cm_mv=468.13, vbn_tail1_mv=648.6, vbn_casc_mv=1131.7, vbp_casc_mv=235.01, vbp_dac_mv=469.21, vcm_s_mv=900, cmfb_mv=458.05, out_cm_mv=5.648e-06, gain_min_db=74.8, trim_step_mv=0.6921
   ota1_loop ss_cold: out_cm_mv=5.648e-06, pm1_deg=77.15, fu1_mhz=14.71, pm2_deg=82.26, fu2_mhz=9.176, pm_deg=77.15
   ota2_loop ss_cold: out_cm_mv=5.625e-06, pm1_deg=88.85, fu1_mhz=11.28, pm2_deg=89.83, fu2_mhz=3.978, pm_deg=88.85
   startup ss_cold: settle_us=10.021, final_cm_error_mv=17.946
   ota2_gain ss_cold: idd_ota2_ua=5.1128, idd_bias_ua=5.2365, vcm_in_mv=840.45, vcm_out_mv=900, vb_cm_mv=468.13, vbn_tail2_mv=648.6, vbn_casc_mv=1131.7, vbp_casc_mv=235.01, vcm_s_mv=900, cmfb_mv=459.46, out_cm_mv=5.625e-06, gain_min_db=76.81
   vcm_buffer_loop ss_cold: vcm_in_mv=840.45, offset_mv=1.092, pm1_deg=68.59, fu1_mhz=0.8649, gain1_db=53.61, pm2_deg=63.1, fu2_mhz=1.101, gain2_db=53.61, pm_deg=63.1, fu_mhz=1.101
   settling ss_cold: error_pct=0.0097632, step_mv=-239.87, step_gain_error_pct=-0.045628
   tgate ss_cold: ron_max_kohm=9.883, chain_max_kohm=19.7, cs1_pf=2.256, tau_frac=0.09108
   clkgen ss_cold: nonoverlap_ns=12.32, delay_ns=23.74, early_ns=8.626, cmp_delay_ns=22.64, select_errors=0, idd_ua=4.851
   comparator ss_cold: levelp=8.0205e-09..1.62, leveln=8.0324e-09..1.62, clkrise=1.0774e-06..8.8899e-06, edgep=1.0785e-06..8.891e-06, edgen=1.0784e-06..8.8908e-06, icmp=-6.9859e-08, errors=0, idd_ua=0.069859, delay_ns=1.759
   comparator_offset ss_cold: offset_mv=0.037517
   frontend_offset ss_cold: offset_mv=-0.15154, ota_offset_mv=-0.0162, switch_offset_mv=-0.13534, trim_step_mv=0.72338, mid_step_mv=0.69146, range_low_mv=-11.016, range_high_mv=11.409, spare_codes=15.21, bit0_mv=0.92001, bit1_mv=1.6135, bit2_mv=3.1777, bit3_mv=5.975, bit4_mv=11.561

ff_hot_low_supply
~~~~~~~~~~~~~~~~~

============================================================================================================================  ===========  ===========  ==============================
Row                                                                                                                           Limit        Value        Verdict
============================================================================================================================  ===========  ===========  ==============================
First OTA DC gain, least over the first integrator's output swing (+-0.5 V differential), extracted                           at least 60  72.68 dB     met on the schematic
First OTA DC gain at the worst corner, extracted (stretch)                                                                    at least 66  72.68 dB     met on the schematic (stretch)
First OTA phase margin with its integrator load, extracted                                                                    at least 55  75.86 deg    met on the schematic
Second OTA phase margin with its integrator load                                                                              at least 55  82.52 deg    met on the schematic
From the end of the supply ramp, both integrators' output common modes within 25 mV of target and staying there               at most 40   4.1616 us    met on the schematic
Second OTA DC gain, least over +-0.5 V differential output                                                                    at least 50  73.19 dB     met on the schematic
vcm_in buffer phase margin with the sampling capacitors' top plates and its decoupling, lower of both phases                  at least 55  75.41 deg    met on the schematic
First integrator after one phase 2 at the worst step (|u - y| = 1.5), against the same step settled over a long phase         at most 0.1  0.0026976 %  met on the schematic
Transmission gates of the first sampling capacitor over 0.4 to 1.4 V: on-resistance times capacitance, as a share of a phase  at most 0.1  0.0006597    met on the schematic
Clock generator: least gap between phase 1 and phase 2                                                                        at least 5   6.898 ns     met on the schematic
Clock generator: largest delay from a clock edge to the phase edges                                                           at most 50   13.92 ns     met on the schematic
Clock generator: least lead of the early phases' falling edges                                                                at least 3   4.886 ns     met on the schematic
Comparator: wrong decisions at +-1 mV and at full swing                                                                       at most 0    0            met on the schematic
Second integrator released from reset: cycles in which the second OTA's input pair has vds below vdsat at a phase end         at most 0    0 cycles     met on the schematic
============================================================================================================================  ===========  ===========  ==============================

Figures:

::

   ota1_gain ff_hot_low_supply: idd_ota1_ua=19.416, idd_bias_ua=5.9774, vcm_in_mv=717.9, vcm_out_mv=900, vb_cm_mv=699.99, vbn_tail1_mv=529.34, vbn_casc_mv=986.33, vbp_casc_mv=495.7, vbp_dac_mv=684.85, vcm_s_mv=900, cmfb_mv=706.69, out_cm_mv=8.242e-06, gain_min_db=72.68, trim_step_mv=1.262
   ota1_loop ff_hot_low_supply: out_cm_mv=8.242e-06, pm1_deg=75.86, fu1_mhz=10.83, pm2_deg=80.22, fu2_mhz=7.277, pm_deg=75.86
   ota2_loop ff_hot_low_supply: out_cm_mv=1.152e-05, pm1_deg=82.52, fu1_mhz=7.724, pm2_deg=86.81, fu2_mhz=3.242, pm_deg=82.52
   startup ff_hot_low_supply: settle_us=4.1616, final_cm_error_mv=19.698
   ota2_gain ff_hot_low_supply: idd_ota2_ua=4.8523, idd_bias_ua=5.9774, vcm_in_mv=717.9, vcm_out_mv=900, vb_cm_mv=699.99, vbn_tail2_mv=529.34, vbn_casc_mv=986.33, vbp_casc_mv=495.7, vcm_s_mv=900, cmfb_mv=703.02, out_cm_mv=1.152e-05, gain_min_db=73.19
   vcm_buffer_loop ff_hot_low_supply: vcm_in_mv=717.9, offset_mv=0.8363, pm1_deg=78.82, fu1_mhz=0.5841, gain1_db=48.92, pm2_deg=75.41, fu2_mhz=0.7747, gain2_db=48.92, pm_deg=75.41, fu_mhz=0.7747
   settling ff_hot_low_supply: error_pct=0.0026976, step_mv=-239.83, step_gain_error_pct=-0.066856
   tgate ff_hot_low_supply: ron_max_kohm=0.09201, chain_max_kohm=0.185, cs1_pf=1.74, tau_frac=0.0006597
   clkgen ff_hot_low_supply: nonoverlap_ns=6.898, delay_ns=13.92, early_ns=4.886, cmp_delay_ns=13.07, select_errors=0, idd_ua=6.209
   comparator ff_hot_low_supply: levelp=8.8812e-05..1.62, leveln=8.878e-05..1.62, clkrise=1.0772e-06..8.8897e-06, edgep=1.078e-06..8.8903e-06, edgen=1.0779e-06..8.8903e-06, icmp=-1.4487e-07, errors=0, idd_ua=0.14487, delay_ns=0.933
   comparator_offset ff_hot_low_supply: offset_mv=0.063145
   frontend_offset ff_hot_low_supply: offset_mv=-0.28526, ota_offset_mv=-0.033358, switch_offset_mv=-0.2519, trim_step_mv=1.2763, mid_step_mv=1.2409, range_low_mv=-19.441, range_high_mv=20.125, spare_codes=15.223, bit0_mv=1.5326, bit1_mv=2.7812, bit2_mv=5.4802, bit3_mv=10.469, bit4_mv=20.41

ss_cold_low_passives
~~~~~~~~~~~~~~~~~~~~

============================================================================================================================  ===========  ==========  ==============================
Row                                                                                                                           Limit        Value       Verdict
============================================================================================================================  ===========  ==========  ==============================
First OTA DC gain, least over the first integrator's output swing (+-0.5 V differential), extracted                           at least 60  72.52 dB    met on the schematic
First OTA DC gain at the worst corner, extracted (stretch)                                                                    at least 66  72.52 dB    met on the schematic (stretch)
First OTA phase margin with its integrator load, extracted                                                                    at least 55  75.87 deg   met on the schematic
Second OTA phase margin with its integrator load                                                                              at least 55  87.61 deg   met on the schematic
From the end of the supply ramp, both integrators' output common modes within 25 mV of target and staying there               at most 40   13.928 us   met on the schematic
Second OTA DC gain, least over +-0.5 V differential output                                                                    at least 50  72.7 dB     met on the schematic
vcm_in buffer phase margin with the sampling capacitors' top plates and its decoupling, lower of both phases                  at least 55  70.34 deg   met on the schematic
First integrator after one phase 2 at the worst step (|u - y| = 1.5), against the same step settled over a long phase         at most 0.1  0.014824 %  met on the schematic
Transmission gates of the first sampling capacitor over 0.4 to 1.4 V: on-resistance times capacitance, as a share of a phase  at most 0.1  0.07026     met on the schematic
Clock generator: least gap between phase 1 and phase 2                                                                        at least 5   7.246 ns    met on the schematic
Clock generator: largest delay from a clock edge to the phase edges                                                           at most 50   15.3 ns     met on the schematic
Clock generator: least lead of the early phases' falling edges                                                                at least 3   5.271 ns    met on the schematic
Comparator: wrong decisions at +-1 mV and at full swing                                                                       at most 0    0           met on the schematic
Second integrator released from reset: cycles in which the second OTA's input pair has vds below vdsat at a phase end         at most 0    0 cycles    met on the schematic
============================================================================================================================  ===========  ==========  ==============================

Figures:

::

   ota1_gain ss_cold_low_passives: idd_ota1_ua=20.547, idd_bias_ua=5.4167, vcm_in_mv=787.21, vcm_out_mv=900, vb_cm_mv=467.79, vbn_tail1_mv=649.53, vbn_casc_mv=1030.7, vbp_casc_mv=306.36, vbp_dac_mv=469.21, vcm_s_mv=900, cmfb_mv=457.01, out_cm_mv=5.665e-06, gain_min_db=72.52, trim_step_mv=0.691
   ota1_loop ss_cold_low_passives: out_cm_mv=5.665e-06, pm1_deg=75.87, fu1_mhz=16.12, pm2_deg=80.8, fu2_mhz=10.68, pm_deg=75.87
   ota2_loop ss_cold_low_passives: out_cm_mv=5.643e-06, pm1_deg=87.61, fu1_mhz=12.25, pm2_deg=89.2, fu2_mhz=4.814, pm_deg=87.61
   startup ss_cold_low_passives: settle_us=13.928, final_cm_error_mv=22.13
   ota2_gain ss_cold_low_passives: idd_ota2_ua=5.1329, idd_bias_ua=5.4167, vcm_in_mv=787.21, vcm_out_mv=900, vb_cm_mv=467.79, vbn_tail2_mv=649.53, vbn_casc_mv=1030.7, vbp_casc_mv=306.36, vcm_s_mv=900, cmfb_mv=458.36, out_cm_mv=5.643e-06, gain_min_db=72.7
   vcm_buffer_loop ss_cold_low_passives: vcm_in_mv=787.21, offset_mv=1.431, pm1_deg=74.59, fu1_mhz=0.8411, gain1_db=51.14, pm2_deg=70.34, fu2_mhz=1.094, gain2_db=51.14, pm_deg=70.34, fu_mhz=1.094
   settling ss_cold_low_passives: error_pct=0.014824, step_mv=-239.81, step_gain_error_pct=-0.063643
   tgate ss_cold_low_passives: ron_max_kohm=9.883, chain_max_kohm=19.7, cs1_pf=1.74, tau_frac=0.07026
   clkgen ss_cold_low_passives: nonoverlap_ns=7.246, delay_ns=15.3, early_ns=5.271, cmp_delay_ns=14.24, select_errors=0, idd_ua=4.76
   comparator ss_cold_low_passives: levelp=8.0205e-09..1.62, leveln=8.0324e-09..1.62, clkrise=1.0774e-06..8.8899e-06, edgep=1.0785e-06..8.891e-06, edgen=1.0784e-06..8.8908e-06, icmp=-6.9859e-08, errors=0, idd_ua=0.069859, delay_ns=1.759
   comparator_offset ss_cold_low_passives: offset_mv=0.037517
   frontend_offset ss_cold_low_passives: offset_mv=-0.12477, ota_offset_mv=-0.014507, switch_offset_mv=-0.11026, trim_step_mv=0.69491, mid_step_mv=0.67387, range_low_mv=-10.559, range_high_mv=10.983, spare_codes=15.18, bit0_mv=0.79589, bit1_mv=1.4624, bit2_mv=2.9233, bit3_mv=5.6564, bit4_mv=11.108

ff_hot_high_passives
~~~~~~~~~~~~~~~~~~~~

============================================================================================================================  ===========  ===========  ==============================
Row                                                                                                                           Limit        Value        Verdict
============================================================================================================================  ===========  ===========  ==============================
First OTA DC gain, least over the first integrator's output swing (+-0.5 V differential), extracted                           at least 60  76.21 dB     met on the schematic
First OTA DC gain at the worst corner, extracted (stretch)                                                                    at least 66  76.21 dB     met on the schematic (stretch)
First OTA phase margin with its integrator load, extracted                                                                    at least 55  77.16 deg    met on the schematic
Second OTA phase margin with its integrator load                                                                              at least 55  83.3 deg     met on the schematic
From the end of the supply ramp, both integrators' output common modes within 25 mV of target and staying there               at most 40   6.1199 us    met on the schematic
Second OTA DC gain, least over +-0.5 V differential output                                                                    at least 50  77.86 dB     met on the schematic
vcm_in buffer phase margin with the sampling capacitors' top plates and its decoupling, lower of both phases                  at least 55  69.28 deg    met on the schematic
First integrator after one phase 2 at the worst step (|u - y| = 1.5), against the same step settled over a long phase         at most 0.1  0.0037225 %  met on the schematic
Transmission gates of the first sampling capacitor over 0.4 to 1.4 V: on-resistance times capacitance, as a share of a phase  at most 0.1  0.0003255    met on the schematic
Clock generator: least gap between phase 1 and phase 2                                                                        at least 5   11.38 ns     met on the schematic
Clock generator: largest delay from a clock edge to the phase edges                                                           at most 50   20.52 ns     met on the schematic
Clock generator: least lead of the early phases' falling edges                                                                at least 3   7.555 ns     met on the schematic
Comparator: wrong decisions at +-1 mV and at full swing                                                                       at most 0    0            met on the schematic
Second integrator released from reset: cycles in which the second OTA's input pair has vds below vdsat at a phase end         at most 0    0 cycles     met on the schematic
============================================================================================================================  ===========  ===========  ==============================

Figures:

::

   ota1_gain ff_hot_high_passives: idd_ota1_ua=20.186, idd_bias_ua=6.0867, vcm_in_mv=803.25, vcm_out_mv=1100, vb_cm_mv=1057.2, vbn_tail1_mv=530.44, vbn_casc_mv=1146.2, vbp_casc_mv=738.51, vbp_dac_mv=1041.8, vcm_s_mv=900, cmfb_mv=1064.3, out_cm_mv=5.401e-06, gain_min_db=76.21, trim_step_mv=1.266
   ota1_loop ff_hot_high_passives: out_cm_mv=5.402e-06, pm1_deg=77.16, fu1_mhz=10.31, pm2_deg=81.64, fu2_mhz=6.546, pm_deg=77.16
   ota2_loop ff_hot_high_passives: out_cm_mv=8.682e-06, pm1_deg=83.3, fu1_mhz=7.264, pm2_deg=87.39, fu2_mhz=2.794, pm_deg=83.3
   startup ff_hot_high_passives: settle_us=6.1199, final_cm_error_mv=19.179
   ota2_gain ff_hot_high_passives: idd_ota2_ua=5.0456, idd_bias_ua=6.0867, vcm_in_mv=803.25, vcm_out_mv=1100, vb_cm_mv=1057.2, vbn_tail2_mv=530.44, vbn_casc_mv=1146.2, vbp_casc_mv=738.51, vcm_s_mv=900, cmfb_mv=1060.6, out_cm_mv=8.681e-06, gain_min_db=77.86
   vcm_buffer_loop ff_hot_high_passives: vcm_in_mv=803.25, offset_mv=0.2277, pm1_deg=73.66, fu1_mhz=0.6128, gain1_db=51.89, pm2_deg=69.28, fu2_mhz=0.7989, gain2_db=51.89, pm_deg=69.28, fu_mhz=0.7989
   settling ff_hot_high_passives: error_pct=0.0037225, step_mv=-239.89, step_gain_error_pct=-0.04804
   tgate ff_hot_high_passives: ron_max_kohm=0.03519, chain_max_kohm=0.07042, cs1_pf=2.256, tau_frac=0.0003255
   clkgen ff_hot_high_passives: nonoverlap_ns=11.38, delay_ns=20.52, early_ns=7.555, cmp_delay_ns=19.95, select_errors=0, idd_ua=8.712
   comparator ff_hot_high_passives: levelp=0.00014099..1.98, leveln=0.00014099..1.98, clkrise=1.0772e-06..8.8897e-06, edgep=1.0778e-06..8.8903e-06, edgen=1.0778e-06..8.8902e-06, icmp=-2.2453e-07, errors=0, idd_ua=0.22453, delay_ns=0.844
   comparator_offset ff_hot_high_passives: offset_mv=-7.607
   frontend_offset ff_hot_high_passives: offset_mv=0.46515, ota_offset_mv=0.044, switch_offset_mv=0.42115, trim_step_mv=1.2898, mid_step_mv=1.2445, range_low_mv=-18.877, range_high_mv=21.105, spare_codes=14.639, bit0_mv=1.5246, bit1_mv=2.7822, bit2_mv=5.5457, bit3_mv=10.585, bit4_mv=20.64
