.subckt master in out tap c0 c1 c2 c3 c4 c5 c6 ld vdd vss
xsection0 in s1 c0 c1 c2 c3 c4 c5 c6 ld vdd vss section
xsection1 s1 s2 c0 c1 c2 c3 c4 c5 c6 ld vdd vss section
xsection2 s2 s3 c0 c1 c2 c3 c4 c5 c6 ld vdd vss section
xsection3 s3 out c0 c1 c2 c3 c4 c5 c6 ld vdd vss section

* LAST SECTION LOAD
* out is a port, so the build adds no wire load to it; cout stands in for it as on s1 to s3.
xnext out tap vdd vss section_input
cout out vss {cwire}
.ends
