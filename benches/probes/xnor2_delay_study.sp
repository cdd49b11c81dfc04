* XNOR2 delay study circuits
*
* Probe only, not a product bench. The ACRL core of every variant copies the
* acrl_xnor2_1 cell schematic of 2026-12-22. This file holds the variants,
* the kit reference and the arcs, and the corner decks beside it include it.
*
* | Deck | Runs |
* |---|---|
* | xnor2_delay_tt.sp | delay at tt, 0.40 V, 25 C |
* | xnor2_delay_ss.sp | delay at ss, 0.36 V, -40 C |
* | xnor2_levels_sf.sp | levels at sf, 0.36 V, -40 C |
* | xnor2_levels_fs.sp | levels at fs, 0.36 V, 85 C |
*
* Each corner deck drives the net in and sets vdd. In every design the input
* named by the arc follows in and the other input stays at one rail.

.include sg13g2_stdcell.spice

* Cell as built
* The device lines are those of the cell schematic.
.subckt acrl_built A B Y VDD VSS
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

* Active discharge of x
* Two NMOS branches on the inverted term, A.B and A_N.B_N, pull x to VSS
* whenever A equals B. Both are off while the pre-drive raises x.
.subckt acrl_x_discharge A B Y VDD VSS wd=0.15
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
* discharge of x, inverted term
XX1 x A e1 VSS sg13_lv_nmos w={wd*1u} l=0.13u
XX2 e1 B VSS VSS sg13_lv_nmos w={wd*1u} l=0.13u
XX3 x A_N e2 VSS sg13_lv_nmos w={wd*1u} l=0.13u
XX4 e2 B_N VSS VSS sg13_lv_nmos w={wd*1u} l=0.13u
.ends

* Active discharge of x, q1 and q2
* As acrl_x_discharge, plus one NMOS on each pre-drive middle node. Its gate is the
* complement of the input that feeds the node from VDD, so it is off
* whenever that node is driven.
.subckt acrl_xq_discharge A B Y VDD VSS wd=0.15 wq=0.15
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
* discharge of x, inverted term
XX1 x A e1 VSS sg13_lv_nmos w={wd*1u} l=0.13u
XX2 e1 B VSS VSS sg13_lv_nmos w={wd*1u} l=0.13u
XX3 x A_N e2 VSS sg13_lv_nmos w={wd*1u} l=0.13u
XX4 e2 B_N VSS VSS sg13_lv_nmos w={wd*1u} l=0.13u
* discharge of q1 and q2
XQ1 q1 A_N VSS VSS sg13_lv_nmos w={wq*1u} l=0.13u
XQ2 q2 B_N VSS VSS sg13_lv_nmos w={wq*1u} l=0.13u
.ends

* Load stack of two
* As the cell as built, with a stack of two NMOS of width wl as the load.
.subckt acrl_load_two A B Y VDD VSS wl=0.15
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
* load, two-device stack
XL1 x VDD l1 VSS sg13_lv_nmos w={wl*1u} l=0.13u
XL2 l1 VDD VSS VSS sg13_lv_nmos w={wl*1u} l=0.13u
.ends

* Output load
* One kit inverter input plus 5 fF, as in the delay measure of the plan.
.subckt output_load Y VDD VSS
XI out Y VDD VSS sg13g2_inv_1
C Y VSS 5f
.ends

* Arcs
* Four instances of each design. In a0 and a1 the input A follows in with B
* at VSS or VDD, in b0 and b1 the input B follows in with A at VSS or VDD.
* Names carry the arc first and the design second.
* kit sg13g2_xnor2_1
Xa0_kit y_a0_kit in 0 vdd 0 sg13g2_xnor2_1
Xa1_kit y_a1_kit in vdd vdd 0 sg13g2_xnor2_1
Xb0_kit y_b0_kit 0 in vdd 0 sg13g2_xnor2_1
Xb1_kit y_b1_kit vdd in vdd 0 sg13g2_xnor2_1
XLa0_kit y_a0_kit vdd 0 output_load
XLa1_kit y_a1_kit vdd 0 output_load
XLb0_kit y_b0_kit vdd 0 output_load
XLb1_kit y_b1_kit vdd 0 output_load

* cell as built
Xa0_built in 0 y_a0_built vdd 0 acrl_built
Xa1_built in vdd y_a1_built vdd 0 acrl_built
Xb0_built 0 in y_b0_built vdd 0 acrl_built
Xb1_built vdd in y_b1_built vdd 0 acrl_built
XLa0_built y_a0_built vdd 0 output_load
XLa1_built y_a1_built vdd 0 output_load
XLb0_built y_b0_built vdd 0 output_load
XLb1_built y_b1_built vdd 0 output_load

* discharge of x, 0.15 um
Xa0_x_discharge_150 in 0 y_a0_x_discharge_150 vdd 0 acrl_x_discharge wd=0.15
Xa1_x_discharge_150 in vdd y_a1_x_discharge_150 vdd 0 acrl_x_discharge wd=0.15
Xb0_x_discharge_150 0 in y_b0_x_discharge_150 vdd 0 acrl_x_discharge wd=0.15
Xb1_x_discharge_150 vdd in y_b1_x_discharge_150 vdd 0 acrl_x_discharge wd=0.15
XLa0_x_discharge_150 y_a0_x_discharge_150 vdd 0 output_load
XLa1_x_discharge_150 y_a1_x_discharge_150 vdd 0 output_load
XLb0_x_discharge_150 y_b0_x_discharge_150 vdd 0 output_load
XLb1_x_discharge_150 y_b1_x_discharge_150 vdd 0 output_load

* discharge of x, 0.30 um
Xa0_x_discharge_300 in 0 y_a0_x_discharge_300 vdd 0 acrl_x_discharge wd=0.30
Xa1_x_discharge_300 in vdd y_a1_x_discharge_300 vdd 0 acrl_x_discharge wd=0.30
Xb0_x_discharge_300 0 in y_b0_x_discharge_300 vdd 0 acrl_x_discharge wd=0.30
Xb1_x_discharge_300 vdd in y_b1_x_discharge_300 vdd 0 acrl_x_discharge wd=0.30
XLa0_x_discharge_300 y_a0_x_discharge_300 vdd 0 output_load
XLa1_x_discharge_300 y_a1_x_discharge_300 vdd 0 output_load
XLb0_x_discharge_300 y_b0_x_discharge_300 vdd 0 output_load
XLb1_x_discharge_300 y_b1_x_discharge_300 vdd 0 output_load

* discharge of x, q1 and q2, 0.15 um
Xa0_xq_discharge in 0 y_a0_xq_discharge vdd 0 acrl_xq_discharge wd=0.15 wq=0.15
Xa1_xq_discharge in vdd y_a1_xq_discharge vdd 0 acrl_xq_discharge wd=0.15 wq=0.15
Xb0_xq_discharge 0 in y_b0_xq_discharge vdd 0 acrl_xq_discharge wd=0.15 wq=0.15
Xb1_xq_discharge vdd in y_b1_xq_discharge vdd 0 acrl_xq_discharge wd=0.15 wq=0.15
XLa0_xq_discharge y_a0_xq_discharge vdd 0 output_load
XLa1_xq_discharge y_a1_xq_discharge vdd 0 output_load
XLb0_xq_discharge y_b0_xq_discharge vdd 0 output_load
XLb1_xq_discharge y_b1_xq_discharge vdd 0 output_load

* load of two 0.15/0.13
Xa0_load_two in 0 y_a0_load_two vdd 0 acrl_load_two wl=0.15
Xa1_load_two in vdd y_a1_load_two vdd 0 acrl_load_two wl=0.15
Xb0_load_two 0 in y_b0_load_two vdd 0 acrl_load_two wl=0.15
Xb1_load_two vdd in y_b1_load_two vdd 0 acrl_load_two wl=0.15
XLa0_load_two y_a0_load_two vdd 0 output_load
XLa1_load_two y_a1_load_two vdd 0 output_load
XLb0_load_two y_b0_load_two vdd 0 output_load
XLb1_load_two y_b1_load_two vdd 0 output_load

* load of two 0.30/0.13
Xa0_load_two_wide in 0 y_a0_load_two_wide vdd 0 acrl_load_two wl=0.30
Xa1_load_two_wide in vdd y_a1_load_two_wide vdd 0 acrl_load_two wl=0.30
Xb0_load_two_wide 0 in y_b0_load_two_wide vdd 0 acrl_load_two wl=0.30
Xb1_load_two_wide vdd in y_b1_load_two_wide vdd 0 acrl_load_two wl=0.30
XLa0_load_two_wide y_a0_load_two_wide vdd 0 output_load
XLa1_load_two_wide y_a1_load_two_wide vdd 0 output_load
XLb0_load_two_wide y_b0_load_two_wide vdd 0 output_load
XLb1_load_two_wide y_b1_load_two_wide vdd 0 output_load
