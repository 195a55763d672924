* ---------------------------------------------------------------------------
* lvt_gate_ron.sp  On-resistance of a minimum lvt transmission gate
* ---------------------------------------------------------------------------

Vdd   vdd  0  {vdd}
Vin   a    0  0.9
Vx    b    0  0.9
Xn    a    vdd  b  0    sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.35
Xp    a    0    b  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35

.control
dc vx 0.89 0.91 0.01
let ron_kohm = 0.02 / abs(i(vin)[2] - i(vin)[0]) / 1e3
let tau_2p_ns = ron_kohm * 1e3 * 2e-12 * 1e9
print ron_kohm tau_2p_ns
.endc

.end
