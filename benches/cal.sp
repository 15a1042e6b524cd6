* LEPBRIDGE cal: power-up and start-up calibration of the whole circuit
.include $ROOT/spice/lep_afe.spice
.include $ROOT/spice/lepbridge.spice

* Supplies ramp in 10 us, the bench current is on from the start
Vdda vdda 0 pwl 0 0 10u {vdd}
Vdvdd dvdd 0 pwl 0 0 10u {dvdd}
Ibias vdda ibias 10u
Rbias vdda ibias 10Meg

* 50 kHz clock and reset through 50 Ohm; rst_n rises at 70 us, between rising edges
Vclk clks 0 pulse 0 {dvdd} 0 20n 20n 9.98u 20u
Rclk clks clk 50
Vrst rsts 0 pwl 0 0 70u 0 70.02u {dvdd}
Rrst rsts rst_n 50

* Bridge: common mode at vdda/2 + 0.25 V, then - 0.25 V at 290 us;
* a 2 mV differential step at 350 us gives the gain
Vcm bcm 0 pwl 0 0 10u {vdd/2+0.25} 290u {vdd/2+0.25} 291u {vdd/2-0.25}
Vdp bp bcm pwl 0 0 350u 0 350.1u 1m
Vdn bn bcm pwl 0 0 350u 0 350.1u -1m
Rap bp inp 2.5k
Ran bn inn 2.5k

xdut inp inn outp outn ibias clk rst_n done vdda dvdd 0 lepbridge
Clp outp 0 20p
Cln outn 0 20p
Cdone done 0 5f
Vhalf half 0 {dvdd/2}

.control
save v(outp) v(outn) v(done) v(half) v(dvdd) v(xdut.dec) v(xdut.cal) v(xdut.strobe) v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) v(xdut.trim3) v(xdut.trim4) v(xdut.trim5) v(xdut.trim6)
tran 50n 390u
let vo = v(outp)-v(outn)
let vc = (v(outp)+v(outn))/2

* start-up: last time the output common mode is 20 mV or more off its value at 60 us
meas tran vc_final avg vc from=50u to=70u
let outside = (abs(vc-vc_final) gt 0.02)*time
meas tran t_settled max outside from=10u to=70u
let startup_us = (t_settled-10e-6)*1e6
if startup_us lt 0
  let startup_us = 0
end

* offset before calibration, trim at mid-scale
meas tran vo_raw avg vo from=50u to=70u
let offset_raw_mv = abs(vo_raw)/20*1000

* calibration time from reset release
meas tran t_done when v(done)=v(half) rise=1
let done_us = (t_done-70e-6)*1e6

* offset after calibration at both ends of the common-mode range
meas tran vo_high avg vo from=265u to=285u
meas tran vo_low avg vo from=325u to=345u
let offset_high_mv = abs(vo_high)/20*1000
let offset_low_mv = abs(vo_low)/20*1000
let offset_mv = offset_high_mv
if offset_low_mv gt offset_high_mv
  let offset_mv = offset_low_mv
end

* gain of the 2 mV step
meas tran vo_step avg vo from=370u to=390u
let gain_db = db((vo_step-vo_low)/2e-3)

* trim code as set by the logic
let code = 0
let bit = 1
meas tran threshold find v(half) at=380u
foreach node trim0 trim1 trim2 trim3 trim4 trim5 trim6
  meas tran level find v(xdut.$node) at=380u
  if level gt threshold
    let code = code + bit
  end
  let bit = bit*2
end

* dec drives a 1.8 V kit buffer, so it must stay within 0.1 V of its rails
meas tran dec_top max v(xdut.dec) from=10u to=390u
meas tran dec_bottom min v(xdut.dec) from=10u to=390u
meas tran dvdd_level find v(dvdd) at=380u
let dec_excursion_mv = -dec_bottom*1000
if (dec_top-dvdd_level)*1000 gt dec_excursion_mv
  let dec_excursion_mv = (dec_top-dvdd_level)*1000
end
if dec_excursion_mv lt 0
  let dec_excursion_mv = 0
end

print startup_us offset_raw_mv done_us offset_high_mv offset_low_mv offset_mv gain_db code dec_excursion_mv

* calibration waveforms for the datasheet
let trim_code = 0*v(half)
let weight = 1
foreach node trim0 trim1 trim2 trim3 trim4 trim5 trim6
  let trim_code = trim_code + weight*(v(xdut.$node) gt v(half))
  let weight = weight*2
end
set wr_singlescale
set wr_vecnames
wrdata cal_waveform.txt vo vc v(xdut.cal) v(xdut.strobe) v(xdut.dec) v(done) trim_code
.endc
.end
