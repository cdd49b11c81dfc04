* acrl_xnor2_1 schematic
* Y = !(A ^ B). The single source of device sizes: the layout recipe reads them.
* Sizes are the accepted point of the mismatch sizing study.
.subckt acrl_xnor2_1 A B Y VDD VSS
* input inverters
XNA A_N A VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XPA A_N A VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XNB B_N B VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XPB B_N B VDD VDD sg13_lv_pmos w=0.60u l=0.13u
* pull-down network, A and B next to Y
XD1 Y A d1 VSS sg13_lv_nmos w=0.95u l=0.13u
XD2 d1 B_N VSS VSS sg13_lv_nmos w=0.95u l=0.13u
XD3 Y B d2 VSS sg13_lv_nmos w=0.95u l=0.13u
XD4 d2 A_N VSS VSS sg13_lv_nmos w=0.95u l=0.13u
* ratioed pull-up
XU Y x VDD VDD sg13_lv_pmos w=0.50u l=0.13u
* pre-drive, PMOS on the inverted terms: A & !B, then B & !A
XR1 q1 A_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XR2 x B q1 VDD sg13_lv_pmos w=0.60u l=0.13u
XR3 q2 B_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XR4 x A q2 VDD sg13_lv_pmos w=0.60u l=0.13u
* load, two minimum-length NMOS in series with their gates at VDD
XL1 x VDD l1 VSS sg13_lv_nmos w=0.40u l=0.13u
XL2 l1 VDD VSS VSS sg13_lv_nmos w=0.40u l=0.13u
.ends
