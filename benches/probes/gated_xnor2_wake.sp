* Gated XNOR2 wake probe
*
* Probe only, not a product cell. Its core copies the acrl_xnor2_1 cell
* schematic of 2026-12-22, and it adds the headers and the clamp the way the
* plan gates its cells. It shows how far the output rises when EN rises on a
* mismatch, while x still rests at VSS. Two versions run side by side. The
* plan version drives both headers and the clamp from one PC_N. The
* staggered version opens the pre-drive header first and feeds the pull-up
* and releases the clamp tstagger later.
*
* PC_N is an ideal ramp, swept over fall times, because the control cell
* that drives it is not built. The fastest edge does not give the largest
* pulse.

.param vdd=0.36
.temp -40
.lib cornerMOSlv.lib mos_sf
.include sg13g2_stdcell.spice

* Probe sizes
* The plan gives the headers and the clamp no size, so these are sized for
* this probe only.
.param wheadpu=0.5 wheadpre=2.0 wclamp=0.15
.param tstagger=0.5u ten=2u tpcn=300n

* Gated cell
* PC_N_PRE gates the pre-drive header. PC_N_PU gates the pull-up header
* and the output clamp. Apart from the two header nodes, the device lines
* are those of the cell schematic.
.subckt gated_xnor2 A B Y PC_N_PRE PC_N_PU VDD VSS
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
* ratioed pull-up behind its header
XHU vpu PC_N_PU VDD VDD sg13_lv_pmos w={wheadpu*1u} l=0.13u
XU Y x vpu VDD sg13_lv_pmos w=0.15u l=4.00u
* pre-drive behind its header
XHR vpre PC_N_PRE VDD VDD sg13_lv_pmos w={wheadpre*1u} l=0.13u
XR1 vpre A q1 VSS sg13_lv_nmos w=0.95u l=0.13u
XR2 q1 B_N x VSS sg13_lv_nmos w=0.95u l=0.13u
XR3 vpre B q2 VSS sg13_lv_nmos w=0.95u l=0.13u
XR4 q2 A_N x VSS sg13_lv_nmos w=0.95u l=0.13u
* load, minimum-length stack with gates at VDD
XL1 x VDD l1 VSS sg13_lv_nmos w=0.15u l=0.13u
XL2 l1 VDD l2 VSS sg13_lv_nmos w=0.15u l=0.13u
XL3 l2 VDD l3 VSS sg13_lv_nmos w=0.15u l=0.13u
XL4 l3 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* output clamp
XC Y PC_N_PU VSS VSS sg13_lv_nmos w={wclamp*1u} l=0.13u
.ends

* Supply and control
VDD vdd 0 {vdd}
VEN en 0 pwl(0 0 {ten} 0 {ten+tpcn} {vdd})
VPCN pc_n 0 pwl(0 {vdd} {ten} {vdd} {ten+tpcn} 0)
VPCNL pc_n_late 0 pwl(0 {vdd} {ten+tstagger} {vdd} {ten+tstagger+tpcn} 0)

* Cells under test
* Each output drives one kit inverter, the load of a slice's static output
* stage.
XPM vdd 0 y_plan_miss pc_n pc_n vdd 0 gated_xnor2
XPQ vdd vdd y_plan_match pc_n pc_n vdd 0 gated_xnor2
XSM vdd 0 y_stag_miss pc_n pc_n_late vdd 0 gated_xnor2
XSQ vdd vdd y_stag_match pc_n pc_n_late vdd 0 gated_xnor2
XOPM o_plan_miss y_plan_miss vdd 0 sg13g2_inv_1
XOPQ o_plan_match y_plan_match vdd 0 sg13g2_inv_1
XOSM o_stag_miss y_stag_miss vdd 0 sg13g2_inv_1
XOSQ o_stag_match y_stag_match vdd 0 sg13g2_inv_1

.control
set num_threads=1
set noinit
let vsupply = 0.36
let limit = 0.1*vsupply
echo "gated_xnor2_wake: sf, 0.36 V, -40 C, stagger 0.5 us"
echo "PC_N fall   plan peak   next stage low   staggered peak   settled low   x settles   match EN to Y plan, staggered"
foreach fall 1n 30n 100n 300n 1u
  alterparam tpcn = $fall
  reset
  tran 2n 20u
  * measure the plan version
  meas tran plan_peak MAX v(y_plan_miss) FROM=2u TO=20u
  meas tran plan_next MIN v(o_plan_miss) FROM=2u TO=20u
  meas tran plan_match TRIG v(en) VAL=0.18 RISE=1 TARG v(y_plan_match) VAL=0.18 RISE=1
  * measure the staggered version
  meas tran stag_peak MAX v(y_stag_miss) FROM=2u TO=20u
  meas tran stag_match TRIG v(en) VAL=0.18 RISE=1 TARG v(y_stag_match) VAL=0.18 RISE=1
  * read the settled low level
  meas tran settled FIND v(y_stag_miss) AT=20u
  * time x to 90% of its settled value
  meas tran x_final FIND v(xpm.x) AT=20u
  let x_mark = 0.9*x_final
  meas tran x_settle TRIG v(en) VAL=0.18 RISE=1 TARG v(xpm.x) VAL=$&x_mark RISE=1
  * report as shares of VDD
  let plan_share = 100*plan_peak/vsupply
  let stag_share = 100*stag_peak/vsupply
  let next_share = 100*plan_next/vsupply
  let settled_share = 100*settled/vsupply
  echo "$fall   $&plan_share %   $&next_share %   $&stag_share %   $&settled_share %   $&x_settle s   $&plan_match s, $&stag_match s"
  if plan_peak > limit
    echo "  plan version over 10% of VDD"
  end
  if stag_peak > limit
    echo "  staggered version over 10% of VDD"
  end
end
.endc
.end
