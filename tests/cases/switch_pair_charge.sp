* ---------------------------------------------------------------------------
* switch_pair_charge.sp  Charge difference of two boosted switches opening
* ---------------------------------------------------------------------------

.param vs = 0.9
.param vg = 2.36

Vdd   vdd  0  {vdd}
Vs    s    0  {vs}
Vg    g    0  pwl(0 {vg} 5n {vg} 5.1n 0)

* two switches, each opening onto 2 pF with its source held
Xa    s    g   ca  0  sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.35
Ca    ca   0   2p
Xb    s    g   cb  0  sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.35
Cb    cb   0   2p

.control
tran 5p 20n
let difference = v(ca) - v(cb)
meas tran before find difference at=4.9n
meas tran after  find difference at=19n
let charge_ac = (after - before) * 2e-12 * 1e18
print charge_ac
.endc

.end
