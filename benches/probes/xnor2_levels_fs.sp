* XNOR2 delay study levels at fs
*
* Probe only, not a product bench. Its core copies the acrl_xnor2_1 cell
* schematic of 2026-12-22, through xnor2_delay_study.sp. It gives the DC low
* and high level of every design. Run it with xnor2_delay_study.sp and
* xnor2_levels_measure.ngspice beside it.

.param vdd=0.36
.temp 85
.lib cornerMOSlv.lib mos_fs
.include xnor2_delay_study.sp

* Supply and input
VDD vdd 0 {vdd}
VIN in 0 0

.control
set num_threads=1
set noinit
set deck = xnor2_levels_fs
* solve with in at VSS, then at VDD
op
alter vin = 0.36
op
set corner = "fs, 0.36 v, 85 c"
source xnor2_levels_measure.ngspice
.endc
.end
