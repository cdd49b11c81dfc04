* XNOR2 delay study at ss
*
* Probe only, not a product bench. Its core copies the acrl_xnor2_1 cell
* schematic of 2026-12-22, through xnor2_delay_study.sp. Each arc is timed
* from the input's 50% point to the output's 50% point, into one kit
* sg13g2_inv_1 and 5 fF. Run it with xnor2_delay_study.sp and
* xnor2_delay_measure.ngspice beside it.

.param vdd=0.36
.temp -40
.lib cornerMOSlv.lib mos_ss
.include xnor2_delay_study.sp

* Stimulus
* The ramp is a straight line, 1 us from 10% to 90%, so 1.25 us rail to
* rail. Each edge gets a 200 us window before the next one.
.param tramp=1.25u tstart=1u twindow=200u
VDD vdd 0 {vdd}
VIN in 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd} {tstart+twindow} {vdd} {tstart+twindow+tramp} 0)

.control
set num_threads=1
set noinit
set deck = xnor2_delay_ss
set corner = "ss, 0.36 V, -40 C, 1 us edges"
* keep the edge start times equal to tstart and tstart+twindow
let first_edge = 1u
let second_edge = 201u
let stop_time = 402u
tran 10n 402u 0 20n
source xnor2_delay_measure.ngspice
* Pre-drive nodes
* Read x, q1 and q2 in the arc A fall, B low, 1 us before the edge and
* 4, 9 and 19 us after it.
echo "pre-drive nodes, a fall, b low: design, time, x, q1, q2 (v)"
foreach design built x_discharge_150 xq_discharge
  foreach time 200u 205u 210u 220u
    meas tran node_x FIND v(xa0_{$design}.x) AT=$time
    meas tran node_q1 FIND v(xa0_{$design}.q1) AT=$time
    meas tran node_q2 FIND v(xa0_{$design}.q2) AT=$time
    echo "  $design, $time: $&node_x, $&node_q1, $&node_q2"
  end
end
.endc
.end
