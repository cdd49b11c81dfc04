* Rising edge timeline of one slice into one reduction
* A kit sg13g2_inv_1 turns A0 of one acrl_eq4_1 from a mismatch to a match,
* and its NEQ drives input A0 of one acrl_nor8_1 with 12 fF on Y. The
* measures give when each node of the rising path crosses its point, at tt,
* 0.40 V, 25 C. It reads the extracted netlists of build/extracted, so run
* it from a scratch folder that holds the kit's .spiceinit, with $ROOT
* replaced by the project's root, as: ngspice -b rise_timeline.sp
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include $ROOT/build/extracted/acrl_eq4_1.spice
.include $ROOT/build/extracted/acrl_nor8_1.spice
.temp 25
VDD VDD 0 0.4
VIN in 0 PWL(0 0 100n 0 101n 0.4)
XI A0 in VDD 0 sg13g2_inv_1
XS A0 0 0 0 0 0 0 0 NEQ VDD 0 acrl_eq4_1
XR NEQ 0 0 0 0 0 0 0 Y VDD 0 acrl_nor8_1
CL Y 0 12f
.control
tran 0.1n 600n
meas tran input when v(A0)=0.2 fall=1
meas tran slice_x when v(xs.x)=0.1 fall=1
meas tran slice_z when v(xs.z)=0.2 rise=1
meas tran slice_out when v(NEQ)=0.2 fall=1
meas tran reduction_x when v(xr.x)=0.1 fall=1
meas tran output when v(Y)=0.2 rise=1
.endc
.end
