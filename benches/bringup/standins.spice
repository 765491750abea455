* Behavioural stand-ins for the bring-up loop, never part of the product

.param vth={vdd/2}
.func level(x) {0.5*(1 + tanh((x - vth)/0.01))}
.func full(x) {0.5*(1 - tanh((x - 1.8*vth)/0.02))}

* LINE SECTION
* A rising ramp times the rising edge and a falling ramp the falling edge, so
* both edges see the same delay while it stays below the high and low times.
* The ramps stop near the supply so the operating point exists.
.subckt section_bhv in out b0 b1 b2 b3 b4 b5 b6 ld params: base=40e-12 step=1.25e-12
bcode code 0 v = (v(b0) > vth) + 2*(v(b1) > vth) + 4*(v(b2) > vth) + 8*(v(b3) > vth)
+ + 16*(v(b4) > vth) + 32*(v(b5) > vth) + 64*(v(b6) > vth)
bhold 0 hold i = (v(ld) > vth && v(in) < vth && v(out) < vth) ? (v(code) - v(hold))*1e-3 : 0
chold hold 0 1e-15
rleak hold code 1e12
brise 0 rr i = v(in) > vth ? 1e-15*vth/(base + step*v(hold))*full(v(rr)) : -v(rr)*1e-3
crr rr 0 1e-15
rrr rr 0 1e9
bfall 0 rf i = v(in) < vth ? 1e-15*vth/(base + step*v(hold))*full(v(rf)) : -v(rf)*1e-3
crf rf 0 1e-15
rrf rf 0 1e9
bout out 0 v = {vdd}*(level(v(in))*level(v(rr)) + (1 - level(v(in)))*(1 - level(v(rf))))
.ends section_bhv

* DETECTOR AND DIVIDER
.model bhv_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model bhv_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10e-12 t_fall=10e-12
.model bhv_dff d_dff clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 rise_delay=1e-12 fall_delay=1e-12

.subckt detector_bhv ref fb dec
aref [ref fb] [d_ref d_fb] bhv_adc
asample d_fb d_ref null null d_sample d_sample_n bhv_dff
aretime d_sample d_ref null null d_dec d_dec_n bhv_dff
adec [d_dec] [dec] bhv_dac
.ends detector_bhv

.subckt div4_bhv in out
ain [in] [d_in] bhv_adc
ahalf d_half_n d_in null null d_half d_half_n bhv_dff
aquarter d_quarter_n d_half null null d_quarter d_quarter_n bhv_dff
aout [d_quarter] [out] bhv_dac
.ends div4_bhv
