# Model record for tt. Schematic figures typed in from the project notes, with the estimates named.
# section_delay_ps: line bench coarse codes, clean-clone sign-off run of commit 9a32ea4, tt_temp_125 (line_delay.csv)
# detector_offset_ps: clocking notes, Results, With the section loads (f4 at 3/3, tt)
# detector_latency_cycles: loop notes, clean-clone sign-off run of commit 3355ab0, decision latency 1.76 to 1.78
#   logic cycles, 7 periods from the move, 4 of them before ld rises
# pump_current_a: duty loop notes, Loop numbers, mean of source and sink
# cap_f: duty loop notes, Blocks and sizes, 6.5 pF times cfac of the corner
# amp_gain, amp_pole1_hz: duty loop notes, Loop numbers (AC analysis with Cf = 22 fF and 25 fF on vctl)
# amp_pole2_hz: estimate, the notes give no second pole: ss figure (530 MHz) scaled with the first pole, since both follow rfac, cfac and the second stage alike
# kc_per_v: duty loop notes, Loop numbers (taken as 1.15 /V at every corner)
# centre_skew, range_low, range_high: estimate from the control stage notes, Results, range ends at 3.2 GHz, 50% input:
#   73.1 and 23.2% at vctl 0.10 and 0.60 V, mid-point 48.15% at 0.35 V, moved to Vbal = 0.318 V with Kc = 1.26 /V
# window_v, region_edges_v: duty loop notes, Fast lock: 2.2 uA of ladder current at tt puts the window edge 22 mV from vrb; the 8 kohm taps then sit 17.6 mV apart
# branch_multiples: duty loop notes, Fast lock (regions beyond the window carry 2, 6, 10 and 22 Ip)
# preset_sinks: duty loop notes, Blocks and sizes, duty_preset fin ratios 15/42 and 8/42
name = "tt"
vdd_v = 0.7
detector_offset_ps = 0.05
detector_latency_cycles = 3
pump_current_a = 36.65e-6
cap_f = 6.5e-12
amp_gain = 6.99
amp_pole1_hz = 142.4e6
amp_pole2_hz = 760e6
kc_per_v = 1.15
centre_skew = 0.022
range_low = -0.290
range_high = 0.209
window_v = 0.022
region_edges_v = [0.0396, 0.0572, 0.0748]
branch_multiples = [2, 6, 10, 22]
preset_sinks = [0.35714, 0.19048, 0.0, 0.19048, 0.35714]

[section_delay_ps]
0 = 34.846
8 = 43.764
16 = 52.666
24 = 61.562
32 = 70.529
40 = 79.426
48 = 88.323
56 = 97.220
64 = 106.122
72 = 115.020
80 = 123.917
88 = 132.810
96 = 141.712
104 = 150.609
112 = 159.500
120 = 168.386
127 = 175.756
