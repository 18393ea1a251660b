* cgmref start-up from a 10 us vdd ramp (from 0 V, every node discharged): startup_us = time from the start of the
* ramp until ib_ota, ib_gm and vcm stay within 2% of their final values; settle_after_ramp_us = the same after the ramp
* The ota's and gmneg's PMOS diode ports are modelled by sources at vdd - 0.3 V (0 while vdd < 0.3 V).
vdd vdd 0 pwl(0 0 10u {vdd})
bio io 0 v = max(v(vdd) - 0.3, 0)
big ig 0 v = max(v(vdd) - 0.3, 0)
xdut vdd 0 vcm io ig cgmref
.control
save v(vcm) i(bio) i(big) i(vdd)
tran 20n 40u 0 50n uic
let n = length(time)
let io = -i(bio)
let ig = -i(big)
let vc = v(vcm)
let eo = abs(io/io[n-1] - 1)
let eg = abs(ig/ig[n-1] - 1)
let ec = abs(vc/vc[n-1] - 1)
let bad = ((eo gt 0.02) + (eg gt 0.02) + (ec gt 0.02)) gt 0
let tb = bad * time
let startup_us = vecmax(tb)*1e6
let settle_after_ramp_us = (vecmax(tb) - 10u)*1e6
echo "startup_us = $&startup_us"
echo "settle_after_ramp_us = $&settle_after_ramp_us"
.endc
.end
