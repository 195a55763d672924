* ---------------------------------------------------------------------------
* lvt_gate_injection.sp  Charge of two minimum lvt gates opening
* ---------------------------------------------------------------------------

Vdd   vdd  0  {vdd}
Vs    s    0  0.9
Vgn   gn   0  pwl(0 {vdd} 5n {vdd} 5.1n 0)
Vgp   gp   0  pwl(0 0 5n 0 5.1n {vdd})

* one gate per side, each opening onto 2 pF with its source held
Xn1   s    gn  c1  0    sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.35
Xp1   s    gp  c1  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35
C1    c1   0   2p
Xn2   s    gn  c2  0    sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.35
Xp2   s    gp  c2  vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.84 l=0.35
C2    c2   0   2p

.control
tran 5p 20n
let step1 = v(c1) - v(s)
let step2 = v(c2) - v(s)
meas tran before1 find step1 at=4.9n
meas tran after1  find step1 at=19n
meas tran before2 find step2 at=4.9n
meas tran after2  find step2 at=19n
let charge1_ac = (after1 - before1) * 2e-12 * 1e18
let charge2_ac = (after2 - before2) * 2e-12 * 1e18
print charge1_ac charge2_ac
.endc

.end
