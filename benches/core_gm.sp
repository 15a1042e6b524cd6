* LEPBRIDGE core_gm: input-cell over feedback-cell transconductance of lep_core alone

* Supplies and ideal bias currents, as lep_bias delivers them
Vdda vdda 0 {vdd}
Iibp ibp_core 0 10u
Iibn vdda ibn_core 10u

* Follower gates at the level of the PMOS followers and of the outputs
Vsfp sfp 0 dc {vdd/2+0.6} ac 0.5
Vsfn sfn 0 dc {vdd/2+0.6} ac -0.5
Voutp outp 0 dc {0.4*vdd+1.0} ac 0
Voutn outn 0 dc {0.4*vdd+1.0} ac 0

* Summing nodes held at the diode-load level, so the sources measure the copy currents
Vsump sump 0 {vdd/2+0.2}
Vsumn sumn 0 {vdd/2+0.2}

xdut sfp sfn outp outn sump sumn rfmid ibp_core ibn_core vdda 0 lep_core

.control
ac lin 1 1k 1k
let input_cell = abs(i(vsump) - i(vsumn))
set last = $curplot
setplot const
let gm_in = {$last}.input_cell
setplot {$last}

alter @vsfp[acmag] = 0
alter @vsfn[acmag] = 0
alter @voutp[acmag] = 0.5
alter @voutn[acmag] = 0.5
alter @voutn[acphase] = 180
ac lin 1 1k 1k
let feedback_cell = abs(i(vsump) - i(vsumn))
let ratio_db = db(const.gm_in / feedback_cell)
let gm_in_us = const.gm_in * 1e6
let gm_fb_us = feedback_cell * 1e6
print ratio_db gm_in_us gm_fb_us
.endc
.end
