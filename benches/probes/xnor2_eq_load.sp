* XNOR2 rise into a wire load
*
* Probe only, not a product cell. Its core copies the acrl_xnor2_1 cell
* schematic of 2026-12-22. It times the rising output into cload against a
* kit sg13g2_inv_1 into the same load, from input 50% to output 50%. A
* rising output of a ratioed node is carried by its long pull-up alone, so
* this is the edge that a bare ratioed MATCH would show.

.param vdd=0.36
.temp -40
.lib cornerMOSlv.lib mos_ss
.include sg13g2_stdcell.spice

* Stimulus and load
.param cload=20f tin=1u tramp=100n

* Cell
* The device lines are those of the cell schematic.
.subckt xnor2 A B Y VDD VSS
* input inverters
XNA A_N A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPA A_N A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XNB B_N B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPB B_N B VDD VDD sg13_lv_pmos w=0.30u l=0.13u
* pull-down network, A and B next to Y
XD1 Y A d1 VSS sg13_lv_nmos w=0.95u l=0.13u
XD2 d1 B_N VSS VSS sg13_lv_nmos w=0.95u l=0.13u
XD3 Y B d2 VSS sg13_lv_nmos w=0.95u l=0.13u
XD4 d2 A_N VSS VSS sg13_lv_nmos w=0.95u l=0.13u
* ratioed pull-up
XU Y x VDD VDD sg13_lv_pmos w=0.15u l=4.00u
* pre-drive, the same terms as the pull-down
XR1 VDD A q1 VSS sg13_lv_nmos w=0.95u l=0.13u
XR2 q1 B_N x VSS sg13_lv_nmos w=0.95u l=0.13u
XR3 VDD B q2 VSS sg13_lv_nmos w=0.95u l=0.13u
XR4 q2 A_N x VSS sg13_lv_nmos w=0.95u l=0.13u
* load, minimum-length stack with gates at VDD
XL1 x VDD l1 VSS sg13_lv_nmos w=0.15u l=0.13u
XL2 l1 VDD l2 VSS sg13_lv_nmos w=0.15u l=0.13u
XL3 l2 VDD l3 VSS sg13_lv_nmos w=0.15u l=0.13u
XL4 l3 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends

* Supply and stimulus
* Kit inverters shape the ideal ramps, so every input sees a real edge.
VDD vdd 0 {vdd}
VRISE src_rise 0 pwl(0 {vdd} {tin} {vdd} {tin+tramp} 0)
VFALL src_fall 0 pwl(0 0 {tin} 0 {tin+tramp} {vdd})
XDR1 b_rise src_rise vdd 0 sg13g2_inv_1
XDR2 b_fall src_fall vdd 0 sg13g2_inv_1
XDR3 a_fall src_fall vdd 0 sg13g2_inv_1

* Loaded outputs
* B rises with A high, and B falls with A low. Both make Y rise.
XRISE vdd b_rise y_rise vdd 0 xnor2
XFALL 0 b_fall y_fall vdd 0 xnor2
XKIT y_kit a_fall vdd 0 sg13g2_inv_1
CRISE y_rise 0 {cload}
CFALL y_fall 0 {cload}
CKIT y_kit 0 {cload}

* Unloaded outputs
XRISE0 vdd b_rise y_rise0 vdd 0 xnor2
XFALL0 0 b_fall y_fall0 vdd 0 xnor2
XKIT0 y_kit0 a_fall vdd 0 sg13g2_inv_1

.control
set num_threads=1
set noinit
echo "xnor2_eq_load: ss, 0.36 V, -40 C, load 20 fF"
tran 5n 200u
* time each rising output
meas tran t_rise TRIG v(b_rise) VAL=0.18 RISE=1 TARG v(y_rise) VAL=0.18 RISE=1
meas tran t_fall TRIG v(b_fall) VAL=0.18 FALL=1 TARG v(y_fall) VAL=0.18 RISE=1
meas tran t_kit TRIG v(a_fall) VAL=0.18 FALL=1 TARG v(y_kit) VAL=0.18 RISE=1
meas tran t_rise0 TRIG v(b_rise) VAL=0.18 RISE=1 TARG v(y_rise0) VAL=0.18 RISE=1
meas tran t_fall0 TRIG v(b_fall) VAL=0.18 FALL=1 TARG v(y_fall0) VAL=0.18 RISE=1
meas tran t_kit0 TRIG v(a_fall) VAL=0.18 FALL=1 TARG v(y_kit0) VAL=0.18 RISE=1
* compare the slower xnor2 edge with the kit
let t_worst = t_rise
if t_fall > t_rise
  let t_worst = t_fall
end
let t_worst0 = t_rise0
if t_fall0 > t_rise0
  let t_worst0 = t_fall0
end
let factor = t_worst/t_kit
let factor0 = t_worst0/t_kit0
echo "load    xnor2 B rise   xnor2 B fall   kit inv_1      factor"
echo "20 fF   $&t_rise s   $&t_fall s   $&t_kit s   $&factor"
echo "none    $&t_rise0 s   $&t_fall0 s   $&t_kit0 s   $&factor0"
.endc
.end
