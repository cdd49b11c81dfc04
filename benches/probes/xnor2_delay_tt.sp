* XNOR2 delay study at tt
*
* Probe only, not a product bench. Its core copies the acrl_xnor2_1 cell
* schematic of 2026-12-22, through xnor2_delay_study.sp. Each arc is timed
* from the input's 50% point to the output's 50% point, into one kit
* sg13g2_inv_1 and 5 fF. Run it with xnor2_delay_study.sp and
* xnor2_delay_measure.ngspice beside it.

.param vdd=0.40
.temp 25
.lib cornerMOSlv.lib mos_tt
.include xnor2_delay_study.sp

* Stimulus
* The ramp is a straight line, 100 ns from 10% to 90%, so 125 ns rail to
* rail. Each edge gets a 20 us window before the next one.
.param tramp=125n tstart=100n twindow=20u
VDD vdd 0 {vdd}
VIN in 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd} {tstart+twindow} {vdd} {tstart+twindow+tramp} 0)

.control
set num_threads=1
set noinit
set deck = xnor2_delay_tt
set corner = "tt, 0.40 V, 25 C, 100 ns edges"
* keep the edge start times equal to tstart and tstart+twindow
let first_edge = 100n
let second_edge = 20.1u
let stop_time = 40.2u
tran 1n 40.2u 0 2n
source xnor2_delay_measure.ngspice
.endc
.end
