* acrl_eq4_1 schematic
* NEQ = (A0 ^ B0) | (A1 ^ B1) | (A2 ^ B2) | (A3 ^ B3). The single source of
* device sizes: the layout recipe reads them. Sizes are the accepted point
* of the path study, ungated.
.subckt acrl_eq4_1 A0 A1 A2 A3 B0 B1 B2 B3 NEQ VDD VSS
* bit 0: input inverters
XNA0 A0_N A0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPA0 A0_N A0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XNB0 B0_N B0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPB0 B0_N B0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
* bit 0: pull-down of Z on either mismatch, the operand next to Z
XDA0 Z A0 da0 VSS sg13_lv_nmos w=0.95u l=0.13u
XDAN0 da0 B0_N VSS VSS sg13_lv_nmos w=0.95u l=0.13u
XDB0 Z B0 db0 VSS sg13_lv_nmos w=0.95u l=0.13u
XDBN0 db0 A0_N VSS VSS sg13_lv_nmos w=0.95u l=0.13u
* bit 0: pre-drive of x on the same terms, PMOS on the inverted terms
XRA0 ra0 A0_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XRAN0 x B0 ra0 VDD sg13_lv_pmos w=0.60u l=0.13u
XRB0 rb0 B0_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XRBN0 x A0 rb0 VDD sg13_lv_pmos w=0.60u l=0.13u
* bit 1: input inverters
XNA1 A1_N A1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPA1 A1_N A1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XNB1 B1_N B1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPB1 B1_N B1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
* bit 1: pull-down of Z on either mismatch, the operand next to Z
XDA1 Z A1 da1 VSS sg13_lv_nmos w=0.95u l=0.13u
XDAN1 da1 B1_N VSS VSS sg13_lv_nmos w=0.95u l=0.13u
XDB1 Z B1 db1 VSS sg13_lv_nmos w=0.95u l=0.13u
XDBN1 db1 A1_N VSS VSS sg13_lv_nmos w=0.95u l=0.13u
* bit 1: pre-drive of x on the same terms, PMOS on the inverted terms
XRA1 ra1 A1_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XRAN1 x B1 ra1 VDD sg13_lv_pmos w=0.60u l=0.13u
XRB1 rb1 B1_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XRBN1 x A1 rb1 VDD sg13_lv_pmos w=0.60u l=0.13u
* bit 2: input inverters
XNA2 A2_N A2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPA2 A2_N A2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XNB2 B2_N B2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPB2 B2_N B2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
* bit 2: pull-down of Z on either mismatch, the operand next to Z
XDA2 Z A2 da2 VSS sg13_lv_nmos w=0.95u l=0.13u
XDAN2 da2 B2_N VSS VSS sg13_lv_nmos w=0.95u l=0.13u
XDB2 Z B2 db2 VSS sg13_lv_nmos w=0.95u l=0.13u
XDBN2 db2 A2_N VSS VSS sg13_lv_nmos w=0.95u l=0.13u
* bit 2: pre-drive of x on the same terms, PMOS on the inverted terms
XRA2 ra2 A2_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XRAN2 x B2 ra2 VDD sg13_lv_pmos w=0.60u l=0.13u
XRB2 rb2 B2_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XRBN2 x A2 rb2 VDD sg13_lv_pmos w=0.60u l=0.13u
* bit 3: input inverters
XNA3 A3_N A3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPA3 A3_N A3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XNB3 B3_N B3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPB3 B3_N B3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
* bit 3: pull-down of Z on either mismatch, the operand next to Z
XDA3 Z A3 da3 VSS sg13_lv_nmos w=0.95u l=0.13u
XDAN3 da3 B3_N VSS VSS sg13_lv_nmos w=0.95u l=0.13u
XDB3 Z B3 db3 VSS sg13_lv_nmos w=0.95u l=0.13u
XDBN3 db3 A3_N VSS VSS sg13_lv_nmos w=0.95u l=0.13u
* bit 3: pre-drive of x on the same terms, PMOS on the inverted terms
XRA3 ra3 A3_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XRAN3 x B3 ra3 VDD sg13_lv_pmos w=0.60u l=0.13u
XRB3 rb3 B3_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XRBN3 x A3 rb3 VDD sg13_lv_pmos w=0.60u l=0.13u
* ratioed pull-up of Z
XU Z x VDD VDD sg13_lv_pmos w=0.50u l=0.13u
* load, one minimum-length NMOS with its gate at VDD
XL x VDD VSS VSS sg13_lv_nmos w=0.40u l=0.13u
* static output inverter
XNO NEQ Z VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XPO NEQ Z VDD VDD sg13_lv_pmos w=0.60u l=0.13u
.ends
