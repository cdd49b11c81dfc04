* acrl_dff_1 schematic
* Rising-edge D flip-flop after the thesis, section 5.2.2: a master latch,
* open while CLK is low, and a slave latch, open while CLK is high. Each
* latch is one ACRL node with a data branch and a hold branch, buffered by
* a static inverter whose output feeds the hold branch back. The single
* source of device sizes: the layout recipe reads them.
*
* A chain of five inverters gives the clock phases. CLK_N only sharpens
* CLK; then CLK_B, CLK_BN, CLK_BD and CLK_BDN follow one inverter apart.
* A closing latch must have its hold branch and hold pre-drive on before
* its data branch and data pre-drive turn off, or x falls, the pull-up
* wins and the latch loses its state. Where no single phase gives that
* overlap at both edges, two clock devices in parallel span two phases.
* When CLK falls the slave closes on CLK_BN and lets go of its data on
* CLK_BD, and the master holds until CLK_BD and opens on CLK_BDN. Drafts
* that gated on CLK or CLK_N, whose edges follow a slow clock, or left a
* pre-drive off for an inverter delay, lost their state at fs, sf, ff and
* tt hot.
.subckt acrl_dff_1 CLK D Q VDD VSS
* clock inverters
XNC CLK_N CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPC CLK_N CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XNCB CLK_B CLK_N VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XPCB CLK_B CLK_N VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XNCBN CLK_BN CLK_B VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XPCBN CLK_BN CLK_B VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XNCBD CLK_BD CLK_BN VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XPCBD CLK_BD CLK_BN VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XNCBDN CLK_BDN CLK_BD VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XPCBDN CLK_BDN CLK_BD VDD VDD sg13_lv_pmos w=0.60u l=0.13u
* data inverter
XND D_N D VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPD D_N D VDD VDD sg13_lv_pmos w=0.30u l=0.13u
* master: pull-down of Z_master on D while CLK_BDN is high, on Q_master from CLK_B to CLK_BD
XDM1 Z_master D dm VSS sg13_lv_nmos w=0.95u l=0.13u
XDM2 dm CLK_BDN VSS VSS sg13_lv_nmos w=0.95u l=0.13u
XHM1 Z_master Q_master hm VSS sg13_lv_nmos w=0.95u l=0.13u
XHM2 hm CLK_B VSS VSS sg13_lv_nmos w=0.95u l=0.13u
XHM3 hm CLK_BD VSS VSS sg13_lv_nmos w=0.95u l=0.13u
* master: ratioed pull-up
XUM Z_master x_master VDD VDD sg13_lv_pmos w=0.50u l=0.13u
* master: pre-drive on the same terms, PMOS on the inverted terms
XRDM1 rdm CLK_BD VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XRDM2 x_master D_N rdm VDD sg13_lv_pmos w=0.60u l=0.13u
XRHM1 rhm CLK_BN VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XRHM2 rhm CLK_BDN VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XRHM3 x_master Z_master rhm VDD sg13_lv_pmos w=0.60u l=0.13u
* master: load, two minimum-length NMOS in series with their gates at VDD
XLM1 x_master VDD lm VSS sg13_lv_nmos w=0.40u l=0.13u
XLM2 lm VDD VSS VSS sg13_lv_nmos w=0.40u l=0.13u
* master: static inverter
XNQM Q_master Z_master VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPQM Q_master Z_master VDD VDD sg13_lv_pmos w=0.30u l=0.13u
* slave: pull-down of Z_slave on Q_master while CLK_BD is high, on Q from CLK_BN to CLK_BDN
XDS1 Z_slave CLK_BD ds VSS sg13_lv_nmos w=0.95u l=0.13u
XDS2 ds Q_master VSS VSS sg13_lv_nmos w=0.95u l=0.13u
XHS1 Z_slave Q hs VSS sg13_lv_nmos w=0.95u l=0.13u
XHS2 hs CLK_BN VSS VSS sg13_lv_nmos w=0.95u l=0.13u
XHS3 hs CLK_BDN VSS VSS sg13_lv_nmos w=0.95u l=0.13u
* slave: ratioed pull-up
XUS Z_slave x_slave VDD VDD sg13_lv_pmos w=0.50u l=0.13u
* slave: pre-drive on the same terms
XRDS1 rds CLK_BN VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XRDS2 rds CLK_BDN VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XRDS3 x_slave Z_master rds VDD sg13_lv_pmos w=0.60u l=0.13u
XRHS1 rhs CLK_BD VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XRHS2 x_slave Z_slave rhs VDD sg13_lv_pmos w=0.60u l=0.13u
* slave: load
XLS1 x_slave VDD ls VSS sg13_lv_nmos w=0.40u l=0.13u
XLS2 ls VDD VSS VSS sg13_lv_nmos w=0.40u l=0.13u
* output inverter
XNQ Q Z_slave VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XPQ Q Z_slave VDD VDD sg13_lv_pmos w=0.60u l=0.13u
.ends
