# Model record for ss. Schematic figures typed in from the project notes, with the estimates named.
# section_delay_ps: line bench coarse codes, clean-clone sign-off run of commit 9a32ea4, ss_temp_125 (line_delay.csv)
# detector_offset_ps: clocking notes, Results, Before the section loads (SS 125 C; not repeated with the loads)
# detector_latency_cycles: loop notes, clean-clone sign-off run of commit 3355ab0, decision latency 1.76 to 1.78
#   logic cycles, 7 periods from the move, 4 of them before ld rises
# pump_current_a: duty loop notes, Loop numbers, mean of source and sink
# cap_f: duty loop notes, Blocks and sizes, 6.5 pF times cfac of the corner
# amp_gain, amp_pole1_hz: duty loop notes, Loop numbers (AC analysis with Cf = 22 fF and 25 fF on vctl)
# amp_pole2_hz: estimate, the notes give no second pole: the output pole (843 MHz, from the -3 dB of 99.1 MHz against 1/(Rf Cf) = 100.5 MHz) and the right-half-plane zero of Cf (1.43 GHz, the rest of the -169 deg at 1 GHz) lumped into one pole of the same lag at loop frequencies
# kc_per_v: duty loop notes, Loop numbers (taken as 1.15 /V at every corner)
# centre_skew, range_low, range_high: estimate from the control stage notes, Results, range ends at 3.2 GHz, 50% input:
#   63.8 and 23.9% at vctl 0.0825 and 0.5825 V, mid-point 43.85% at 0.3325 V, moved to Vbal = 0.322 V with Kc = 1.21 /V
# window_v, region_edges_v: duty loop notes, Fast lock: window edge 21 mV from vrb at ss, so 1.75 uA in the ladder and taps 16.8 mV apart
# branch_multiples: duty loop notes, Fast lock (regions beyond the window carry 2, 6, 10 and 22 Ip)
# preset_sinks: duty loop notes, Blocks and sizes, duty_preset fin ratios 15/42 and 8/42
name = "ss"
vdd_v = 0.665
detector_offset_ps = 0.06
detector_latency_cycles = 3
pump_current_a = 28.15e-6
cap_f = 7.8e-12
amp_gain = 4.76
amp_pole1_hz = 99.1e6
amp_pole2_hz = 530e6
kc_per_v = 1.15
centre_skew = -0.049
range_low = -0.212
range_high = 0.187
window_v = 0.021
region_edges_v = [0.0378, 0.0546, 0.0714]
branch_multiples = [2, 6, 10, 22]
preset_sinks = [0.35714, 0.19048, 0.0, 0.19048, 0.35714]

[section_delay_ps]
0 = 40.954
8 = 52.057
16 = 63.052
24 = 74.114
32 = 85.107
40 = 96.097
48 = 107.086
56 = 118.073
64 = 129.066
72 = 140.056
80 = 151.043
88 = 162.030
96 = 173.032
104 = 184.025
112 = 195.010
120 = 205.947
127 = 215.262
