* ---------------------------------------------------------------------------
* ota_supply_cm.sp  Supply-to-output common-mode gain of ota1 at 1 kHz
* ---------------------------------------------------------------------------

.param vcm    = 0.9
.param ibias  = 2u
.param cload  = 1.8p
.param kcmfb  = 1000

Vdd    vdd   0    {vdd}
Vss    vss   0    0
Vcm    cm    0    {vcm}
Ibias  vdd   ibias {ibias}

* 1 mV ripple in series with the cell's supply pin alone
Vripple vddcell vdd dc 0 ac 1m
Xdut   inp inn outp outn cmfb ibias vddcell vss  ota1
Cloadp outp  vss  {cload}
Cloadn outn  vss  {cload}
Ecmfb  cmfb  0    vol='max(0, min({vdd}, {vcm} + {kcmfb}*((v(outp)+v(outn))/2 - {vcm})))'

* DC loop closed through large inductors, inputs held at vcm above a few mHz
Lfbp   outp  inn  1G
Lfbn   outn  inp  1G
Cinp   inp   cm   1
Cinn   inn   cm   1

* output common mode as a node, from two linear halves
Ehalf  half  0     outp  0  0.5
Ecm    cmout half  outn  0  0.5

.control
ac lin 1 1k 1k
let cm_gain_db = db(v(cmout)/1e-3)
print cm_gain_db
.endc

.end
