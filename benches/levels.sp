* levels bench: every ACRL node and x in every input state
* Writes levels.txt in the run folder; benches/levels_post.tcl turns it into
* low_pct, high_pct and the raised level of x. Expected values follow each
* cell's function file.
VDD VDD 0 {vdd}
VHI HI 0 {vdd}

* acrl_xnor2_1, one instance for each state of A and B
XA0B0 0 0 Y00 VDD 0 acrl_xnor2_1
XA0B1 0 HI Y01 VDD 0 acrl_xnor2_1
XA1B0 HI 0 Y10 VDD 0 acrl_xnor2_1
XA1B1 HI HI Y11 VDD 0 acrl_xnor2_1

.control
op
echo "vdd $&v(VDD)" > levels.txt
echo "acrl_xnor2_1 A0_B0 Y 1 $&v(Y00)" >> levels.txt
echo "acrl_xnor2_1 A0_B1 Y 0 $&v(Y01)" >> levels.txt
echo "acrl_xnor2_1 A1_B0 Y 0 $&v(Y10)" >> levels.txt
echo "acrl_xnor2_1 A1_B1 Y 1 $&v(Y11)" >> levels.txt
echo "acrl_xnor2_1 A0_B0 x 0 $&v(XA0B0.x)" >> levels.txt
echo "acrl_xnor2_1 A0_B1 x raised $&v(XA0B1.x)" >> levels.txt
echo "acrl_xnor2_1 A1_B0 x raised $&v(XA1B0.x)" >> levels.txt
echo "acrl_xnor2_1 A1_B1 x 0 $&v(XA1B1.x)" >> levels.txt
.endc
.end
