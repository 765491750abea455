* pulsewidth control loop with strobe driver
.subckt duty_loop in strobe stby fl_en pdn1 pdn2 pup1 pup2 win vdd vss
xbias stby pbias nbias stbyb pbp nbp vdd vss duty_bias
xctrl in vctl stby edge vdd vss duty_ctrl
xdrv edge stby strobe strobeb vdd vss duty_drv

* PUMPS AND PRESETS
xpump_p strobeb pbp nbp pbx nbx vc parkc up_p dn_p vdd vss duty_pump
xpump_n strobe pbp nbp pbx nbx vr park up_n dn_n vdd vss duty_pump
xpreset pdn1 pdn2 pup1 pup2 pbp nbp up_p dn_p vdd vss duty_preset
* 6.5 pF raises the integrator gain 1.31 times, with the amplifier pole doubled, so ss settles within the lock case
cvc vc vss {6.5p*cfac}
cvr vr vss {6.5p*cfac}
cpark park vss {1p*cfac}
cparkc parkc vss {1p*cfac}

* AMPLIFIER, COMMON MODE AND FAST LOCK
xamp vc vr nbias vctl vdd vss duty_amp
xcmfb vc vr nbias nbp stby stbyb vdd vss duty_cmfb
xvddc vc vr pbias nbias fl_en stby stbyb nbx pbx win park parkc vdd vss duty_vddc
.ends
