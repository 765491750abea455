* pulsewidth control loop with strobe driver
.subckt pwcl in strobe stby fl_en pdn1 pdn2 pup1 pup2 win vdd vss
xbias stby pbias nbias stbyb vdd vss pwcl_bias
xctrl in vctl pbias nbias edge vdd vss pwcl_ctrl
xdrv edge stby strobe strobeb vdd vss pwcl_drv
xpump_p strobeb pbias nbias pbx nbx vc up_p dn_p vdd vss pwcl_pump
xpump_n strobe pbias nbias pbx nbx vr up_n dn_n vdd vss pwcl_pump
xpreset pdn1 pdn2 pup1 pup2 pbias nbias up_p dn_p vdd vss pwcl_preset
xamp vc vr nbias vctl vdd vss pwcl_amp
xcmfb vc vr nbias stby stbyb vdd vss pwcl_cmfb
xvddc vc vr pbias nbias fl_en nbx pbx win vdd vss pwcl_vddc
cvc vc vss {1.3p*cfac}
cvr vr vss {1.3p*cfac}
.ends
