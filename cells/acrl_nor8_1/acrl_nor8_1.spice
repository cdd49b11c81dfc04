* acrl_nor8_1 schematic
* Y = !(A0 | ... | A7). The single source of device sizes: the layout recipe
* reads them. Sizes are the accepted point of the mismatch sizing study.
* The 1.50 um pull-downs and the 2.00 um pull-up are drawn as parallel
* fingers, which are written here as parallel devices.
.subckt acrl_nor8_1 A0 A1 A2 A3 A4 A5 A6 A7 Y VDD VSS
* input 0: inverter, pull-down in two fingers, pre-drive
XN0 A0_N A0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XP0 A0_N A0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XD0a Y A0 VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XD0b Y A0 VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XR0 x A0_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u
* input 1: inverter, pull-down in two fingers, pre-drive
XN1 A1_N A1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XP1 A1_N A1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XD1a Y A1 VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XD1b Y A1 VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XR1 x A1_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u
* input 2: inverter, pull-down in two fingers, pre-drive
XN2 A2_N A2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XP2 A2_N A2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XD2a Y A2 VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XD2b Y A2 VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XR2 x A2_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u
* input 3: inverter, pull-down in two fingers, pre-drive
XN3 A3_N A3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XP3 A3_N A3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XD3a Y A3 VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XD3b Y A3 VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XR3 x A3_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u
* input 4: inverter, pull-down in two fingers, pre-drive
XN4 A4_N A4 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XP4 A4_N A4 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XD4a Y A4 VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XD4b Y A4 VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XR4 x A4_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u
* input 5: inverter, pull-down in two fingers, pre-drive
XN5 A5_N A5 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XP5 A5_N A5 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XD5a Y A5 VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XD5b Y A5 VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XR5 x A5_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u
* input 6: inverter, pull-down in two fingers, pre-drive
XN6 A6_N A6 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XP6 A6_N A6 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XD6a Y A6 VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XD6b Y A6 VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XR6 x A6_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u
* input 7: inverter, pull-down in two fingers, pre-drive
XN7 A7_N A7 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XP7 A7_N A7 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XD7a Y A7 VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XD7b Y A7 VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XR7 x A7_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u
* ratioed pull-up in four fingers
XU1 Y x VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XU2 Y x VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XU3 Y x VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XU4 Y x VDD VDD sg13_lv_pmos w=0.50u l=0.13u
* load, two minimum-length NMOS in series with their gates at VDD
XL1 x VDD l1 VSS sg13_lv_nmos w=0.60u l=0.13u
XL2 l1 VDD VSS VSS sg13_lv_nmos w=0.60u l=0.13u
.ends
