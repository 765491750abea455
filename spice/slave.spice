* The dummy stands for the input of a following section, so the slave sees the load of a master section.
.subckt slave in out c0 c1 c2 c3 c4 c5 c6 ld vdd vss
xsection in out c0 c1 c2 c3 c4 c5 c6 ld vdd vss section
xdummy out vdd vss line_load
.ends
