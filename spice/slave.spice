.subckt slave in out tap c0 c1 c2 c3 c4 c5 c6 ld vdd vss
xsection in out c0 c1 c2 c3 c4 c5 c6 ld vdd vss section

* NEXT SECTION COPY
* out is a port, so the build adds no wire load to it; cout stands in for it as in the master.
xnext out tap vdd vss section_input
cout out vss {cwire}
.ends
