.subckt section in out c0 c1 c2 c3 c4 c5 c6 ld vdd vss
* CODE CAPTURE AND DECODE
xcapture out ld c0 c1 c2 c3 c4 c5 c6 k0 k1 k2 k3 k4 k5 k6 kb0 kb1 kb2 kb3 kb4 kb5 kb6 vdd vss line_capture
xdecode k3 kb3 k4 kb4 k5 kb5 k6 kb6 p0 p1 p2 p3 q0 q1 q2 q3 vdd vss line_decode

* INPUT TAP-OFF
* Every section input carries this buffer, so the copy that ends a line presents exactly this input.
xtapoff in tap vdd vss line_buf

* CHAIN, TAP 15 FARTHEST FROM THE EXIT
xtap15 in p3 q3 vdd a15 x15 vdd vss line_tap
xtap14 in p2 q3 x15 a14 x14 vdd vss line_tap
xtap13 in p1 q3 x14 a13 x13 vdd vss line_tap
xtap12 in p0 q3 x13 a12 x12 vdd vss line_tap
xtap11 in p3 q2 x12 a11 x11 vdd vss line_tap
xtap10 in p2 q2 x11 a10 x10 vdd vss line_tap
xtap9 in p1 q2 x10 a9 x9 vdd vss line_tap
xtap8 in p0 q2 x9 a8 x8 vdd vss line_tap
xtap7 in p3 q1 x8 a7 x7 vdd vss line_tap
xtap6 in p2 q1 x7 a6 x6 vdd vss line_tap
xtap5 in p1 q1 x6 a5 x5 vdd vss line_tap
xtap4 in p0 q1 x5 a4 x4 vdd vss line_tap
xtap3 in p3 q0 x4 a3 x3 vdd vss line_tap
xtap2 in p2 q0 x3 a2 x2 vdd vss line_tap
xtap1 in p1 q0 x2 a1 x1 vdd vss line_tap
xtap0 in p0 q0 x1 a0 x0 vdd vss line_tap

* INTERPOLATOR AND RESTORE
xinterp a0 x0 k0 kb0 k1 kb1 k2 kb2 out vdd vss line_interp
.ends

* The input of a section and nothing behind it, for the output that no real section follows.
* Exactly one p and one q select are high in a section at any code, so tying p1 and q1 high
* gives the same entry-gate states. The selected tap's chain below runs open at a0 and x0.
.subckt section_copy in tap vdd vss
xtapoff in tap vdd vss line_buf

xtap15 in vss vss vdd a15 x15 vdd vss line_tap
xtap14 in vss vss x15 a14 x14 vdd vss line_tap
xtap13 in vdd vss x14 a13 x13 vdd vss line_tap
xtap12 in vss vss x13 a12 x12 vdd vss line_tap
xtap11 in vss vss x12 a11 x11 vdd vss line_tap
xtap10 in vss vss x11 a10 x10 vdd vss line_tap
xtap9 in vdd vss x10 a9 x9 vdd vss line_tap
xtap8 in vss vss x9 a8 x8 vdd vss line_tap
xtap7 in vss vdd x8 a7 x7 vdd vss line_tap
xtap6 in vss vdd x7 a6 x6 vdd vss line_tap
xtap5 in vdd vdd x6 a5 x5 vdd vss line_tap
xtap4 in vss vdd x5 a4 x4 vdd vss line_tap
xtap3 in vss vss x4 a3 x3 vdd vss line_tap
xtap2 in vss vss x3 a2 x2 vdd vss line_tap
xtap1 in vdd vss x2 a1 x1 vdd vss line_tap
xtap0 in vss vss x1 a0 x0 vdd vss line_tap
.ends

* A section input as a load, for the receiver outputs and the fitted line of the settling run.
* The deselected taps are their entry gates alone, since nothing behind a deselected entry gate
* switches, and the gates that share their selects are merged into one leaf at the summed fins.
* The selected tap is whole, with its chain input high as in a section, and its chain output
* drives nothing.
.subckt section_input in tap vdd vss
xtapoff in tap vdd vss line_buf

* DESELECTED ENTRY GATES
* taps 0, 2, 3, 8, 10, 11, 12, 14 and 15
xentry_idle in vss vss vdd vss line_entry9
* taps 1, 9 and 13
xentry_p in vdd vss vdd vss line_entry3
* taps 4, 6 and 7
xentry_q in vss vdd vdd vss line_entry3

* SELECTED TAP
xtap5 in vdd vdd vdd a5 x5 vdd vss line_tap
.ends
