* ---------------------------------------------------------------------------
* ota_dc_transfer.sp  Open-loop DC transfer of ota1 around balance
* ---------------------------------------------------------------------------

.param vcm    = 0.9
.param ibias  = 2u
.param kcmfb  = 1000

Vdd    vdd   0    {vdd}
Vss    vss   0    0
Ibias  vdd   ibias {ibias}
Xdut   inp inn outp outn cmfb ibias vdd vss  ota1
Ecmfb  cmfb  0    vol='max(0, min({vdd}, {vcm} + {kcmfb}*((v(outp)+v(outn))/2 - {vcm})))'

* differential input around vcm, open loop
Vid    id    0    0
Einp   inp   0    vol='{vcm} + v(id)/2'
Einn   inn   0    vol='{vcm} - v(id)/2'

.control
dc vid -20u 20u 1u
let vod = v(outp) - v(outn)
let slope = deriv(vod)
meas dc slope_center find slope at=0
let dc_gain_db = 20*log10(abs(slope_center))
print dc_gain_db
.endc

.end
