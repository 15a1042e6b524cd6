* LEPBRIDGE sf_gain: differential gain of the lep_sf follower pair alone at 1 kHz

* Supplies. lep_bias sinks 10 uA from ib_sf through a double-cascoded NMOS
* mirror, which needs about 1 V and has 2.6 V or more here, so an ideal sink
* stands in for it.
Vdda vdda 0 {vdd}
Iib ib_sf 0 10u
Vvcm vcm 0 {vdd/2}
Vcal cal_hv 0 0

* Inputs at the bridge common mode
Vinp inp 0 dc {vdd/2} ac 0.5
Vinn inn 0 dc {vdd/2} ac -0.5

* lep_core's input followers, bootstrapped gates, as a few pF
Cloadp sfp 0 2p
Cloadn sfn 0 2p

xdut inp inn vcm cal_hv sfp sfn ib_sf vdda 0 lep_sf

.control
ac lin 1 1k 1k
let gain = abs(v(sfp) - v(sfn))
let gain_db = db(gain)
print gain gain_db

op
let level_v = v(sfp) - v(inp)
let ib_sf_v = v(ib_sf)
print level_v ib_sf_v
.endc
.end
