* two-level library for the mismatch draw
.subckt inv a y vdd vss
Nn y a vss vss nmos_lvt nfin=4
Np y a vdd vdd pmos_lvt
+ nfin=4
Cwire0 y 0 {cwire}
.ends
.subckt pair a y vdd vss
xfirst a mid vdd vss inv
xsecond mid y vdd vss inv
.ends
