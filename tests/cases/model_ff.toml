# Model record for ff. Schematic figures typed in from the project notes, with the estimates named.
# section_delay_ps: line bench coarse codes, clean-clone sign-off run of commit 9a32ea4, ff_temp_-40 (line_delay.csv)
# detector_offset_ps: clocking notes, Results, Before the section loads (FF -40 C; not repeated with the loads)
# detector_latency_cycles: loop notes, clean-clone sign-off run of commit 3355ab0, decision latency 1.76 to 1.78
#   logic cycles, 7 periods from the move, 4 of them before ld rises
# pump_current_a: duty loop notes, Loop numbers, mean of source and sink
# cap_f: duty loop notes, Blocks and sizes, 6.5 pF times cfac of the corner
# amp_gain, amp_pole1_hz: duty loop notes, Loop numbers (AC analysis with Cf = 22 fF and 25 fF on vctl)
# amp_pole2_hz: estimate, the notes give no second pole: ss figure (530 MHz) scaled with the first pole, since both follow rfac, cfac and the second stage alike
# kc_per_v: duty loop notes, Loop numbers (taken as 1.15 /V at every corner)
# centre_skew, range_low, range_high: estimate from the control stage notes, Results, range ends at 3.2 GHz, 50% input:
#   74.9 and 24.4% at vctl 0.1175 and 0.6175 V, mid-point 49.65% at 0.3675 V, moved to Vbal = 0.323 V with Kc = 1.24 /V
# window_v, region_edges_v: not measured at ff (no DC operating point of duty_vddc alone); the tt figures, since the taps follow the bias current times a resistor of the same spread
# branch_multiples: duty loop notes, Fast lock (regions beyond the window carry 2, 6, 10 and 22 Ip)
# preset_sinks: duty loop notes, Blocks and sizes, duty_preset fin ratios 15/42 and 8/42
name = "ff"
vdd_v = 0.735
detector_offset_ps = 0.5
detector_latency_cycles = 3
pump_current_a = 49.75e-6
cap_f = 5.2e-12
amp_gain = 9.57
amp_pole1_hz = 221.5e6
amp_pole2_hz = 1190e6
kc_per_v = 1.15
centre_skew = 0.052
range_low = -0.308
range_high = 0.197
window_v = 0.022
region_edges_v = [0.0396, 0.0572, 0.0748]
branch_multiples = [2, 6, 10, 22]
preset_sinks = [0.35714, 0.19048, 0.0, 0.19048, 0.35714]

[section_delay_ps]
0 = 25.525
8 = 31.896
16 = 38.262
24 = 44.648
32 = 51.011
40 = 57.388
48 = 63.764
56 = 70.128
64 = 76.576
72 = 82.941
80 = 89.313
88 = 95.696
96 = 102.057
104 = 108.440
112 = 114.817
120 = 121.162
127 = 126.402
