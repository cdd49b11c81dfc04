* acrl_eq4_1 schematic
* NEQ = (A0 ^ B0) | (A1 ^ B1) | (A2 ^ B2) | (A3 ^ B3). The single source of
* device sizes: the layout recipe reads them. Sizes are the accepted point
* of the mismatch sizing study. Each pull-down device is drawn as two
* fingers, written here as two devices with their own middle nodes.
.subckt acrl_eq4_1 A0 A1 A2 A3 B0 B1 B2 B3 NEQ VDD VSS
* bit 0: input inverters
XNA0 A0_N A0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPA0 A0_N A0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XNB0 B0_N B0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPB0 B0_N B0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
* bit 0: pull-down of Z on either mismatch, the operand next to Z, in two fingers
XDA0a Z A0 da0a VSS sg13_lv_nmos w=0.95u l=0.13u
XDA0b Z A0 da0b VSS sg13_lv_nmos w=0.95u l=0.13u
XDAN0a da0a B0_N VSS VSS sg13_lv_nmos w=0.95u l=0.13u
XDAN0b da0b B0_N VSS VSS sg13_lv_nmos w=0.95u l=0.13u
XDB0a Z B0 db0a VSS sg13_lv_nmos w=0.95u l=0.13u
XDB0b Z B0 db0b VSS sg13_lv_nmos w=0.95u l=0.13u
XDBN0a db0a A0_N VSS VSS sg13_lv_nmos w=0.95u l=0.13u
XDBN0b db0b A0_N VSS VSS sg13_lv_nmos w=0.95u l=0.13u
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
* bit 1: pull-down of Z on either mismatch, the operand next to Z, in two fingers
XDA1a Z A1 da1a VSS sg13_lv_nmos w=0.95u l=0.13u
XDA1b Z A1 da1b VSS sg13_lv_nmos w=0.95u l=0.13u
XDAN1a da1a B1_N VSS VSS sg13_lv_nmos w=0.95u l=0.13u
XDAN1b da1b B1_N VSS VSS sg13_lv_nmos w=0.95u l=0.13u
XDB1a Z B1 db1a VSS sg13_lv_nmos w=0.95u l=0.13u
XDB1b Z B1 db1b VSS sg13_lv_nmos w=0.95u l=0.13u
XDBN1a db1a A1_N VSS VSS sg13_lv_nmos w=0.95u l=0.13u
XDBN1b db1b A1_N VSS VSS sg13_lv_nmos w=0.95u l=0.13u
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
* bit 2: pull-down of Z on either mismatch, the operand next to Z, in two fingers
XDA2a Z A2 da2a VSS sg13_lv_nmos w=0.95u l=0.13u
XDA2b Z A2 da2b VSS sg13_lv_nmos w=0.95u l=0.13u
XDAN2a da2a B2_N VSS VSS sg13_lv_nmos w=0.95u l=0.13u
XDAN2b da2b B2_N VSS VSS sg13_lv_nmos w=0.95u l=0.13u
XDB2a Z B2 db2a VSS sg13_lv_nmos w=0.95u l=0.13u
XDB2b Z B2 db2b VSS sg13_lv_nmos w=0.95u l=0.13u
XDBN2a db2a A2_N VSS VSS sg13_lv_nmos w=0.95u l=0.13u
XDBN2b db2b A2_N VSS VSS sg13_lv_nmos w=0.95u l=0.13u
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
* bit 3: pull-down of Z on either mismatch, the operand next to Z, in two fingers
XDA3a Z A3 da3a VSS sg13_lv_nmos w=0.95u l=0.13u
XDA3b Z A3 da3b VSS sg13_lv_nmos w=0.95u l=0.13u
XDAN3a da3a B3_N VSS VSS sg13_lv_nmos w=0.95u l=0.13u
XDAN3b da3b B3_N VSS VSS sg13_lv_nmos w=0.95u l=0.13u
XDB3a Z B3 db3a VSS sg13_lv_nmos w=0.95u l=0.13u
XDB3b Z B3 db3b VSS sg13_lv_nmos w=0.95u l=0.13u
XDBN3a db3a A3_N VSS VSS sg13_lv_nmos w=0.95u l=0.13u
XDBN3b db3b A3_N VSS VSS sg13_lv_nmos w=0.95u l=0.13u
* bit 3: pre-drive of x on the same terms, PMOS on the inverted terms
XRA3 ra3 A3_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XRAN3 x B3 ra3 VDD sg13_lv_pmos w=0.60u l=0.13u
XRB3 rb3 B3_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XRBN3 x A3 rb3 VDD sg13_lv_pmos w=0.60u l=0.13u
* ratioed pull-up of Z
XU Z x VDD VDD sg13_lv_pmos w=0.50u l=0.13u
* load, two minimum-length NMOS in series with their gates at VDD
XL1 x VDD l1 VSS sg13_lv_nmos w=0.60u l=0.13u
XL2 l1 VDD VSS VSS sg13_lv_nmos w=0.60u l=0.13u
* static output inverter
XNO NEQ Z VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XPO NEQ Z VDD VDD sg13_lv_pmos w=0.60u l=0.13u
.ends
