* acrl_xnor2_1 schematic
* Y = !(A ^ B). The single source of device sizes: the layout recipe reads them.
.subckt acrl_xnor2_1 A B Y VDD VSS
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
