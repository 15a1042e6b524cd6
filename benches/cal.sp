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
* a 2 mV differential step at 350 us gives the continuous gain.
* Chopped tail: the input returns to zero at 390 us, a 2 mV step at 438 us,
* +50 mV at 478 us and -50 mV at 518 us, each in the middle of a half period
* (the choppers swap at about 403 us and every 10 us after it).
Vcm bcm 0 pwl 0 0 10u {vdd/2+0.25} 290u {vdd/2+0.25} 291u {vdd/2-0.25}
Vdp bp bcm pwl 0 0 350u 0 350.1u 1m 390u 1m 390.1u 0 438u 0 438.1u 1m 478u 1m 479u 25m
+ 518u 25m 520u -25m
Vdn bn bcm pwl 0 0 350u 0 350.1u -1m 390u -1m 390.1u 0 438u 0 438.1u -1m 478u -1m 479u -25m
+ 518u -25m 520u 25m
* 0 V sources sense the current into each input pin
Vip bp bps 0
Vin bn bns 0
Rap bps inp 2.5k
Ran bns inn 2.5k

* Continuous mode until 390 us: chop and chop_clk low through 50 Ohm. Then
* chop rises, and chop_clk runs at 500 kHz from 391 us, so that no edge of it
* meets the rise of chop. lep_cal swaps every five periods: f = 50 kHz.
Vchop chops 0 pwl 0 0 390u 0 390.02u {dvdd}
Rchop chops chop 50
Vchopclk chopclks 0 pulse 0 {dvdd} 391u 20n 20n 0.98u 2u
Rchopclk chopclks chop_clk 50

xdut inp inn outp outn ibias clk rst_n done chop chop_clk vdda dvdd 0 lepbridge
Clp outp 0 20p
Cln outn 0 20p
Cdone done 0 5f
Vhalf half 0 {dvdd/2}

.control
save v(outp) v(outn) v(done) v(half) v(dvdd) v(xdut.dec) v(xdut.cal) v(xdut.strobe) v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) v(xdut.trim3) v(xdut.trim4) v(xdut.trim5) v(xdut.trim6) v(xdut.chop_ph) i(vip) i(vin)
* XSPICE devices (lep_cal in d_cosim and its bridges) make ngspice lower trtol
* to 1 for the whole circuit. The comparator's decisions during calibration
* need that step control: at trtol 7 one tt sample of ten took another code.
* The chopped tail from 389 us holds averages of settled linear waveforms, so
* it resumes at the default tolerance of 7 that the other transient benches
* run at (about half its time points).
stop when time > 389u
tran 200n 554u
set xtrtol=7
delete all
resume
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

* Chopped tail. Windows are whole chop periods of 20 us, timed from the
* first swap t1 (chop_ph rises): zero input over [t1+10u, t1+30u], the 2 mV
* step over [t1+50u, t1+70u], +50 mV over [t1+90u, t1+110u] and -50 mV over
* [t1+130u, t1+150u]. Each level was set at least 12 us before its window.
meas tran t1 when v(xdut.chop_ph)=v(half) rise=1 from=390u
let w0 = t1+10e-6
let w1 = t1+30e-6
let w2 = t1+50e-6
let w3 = t1+70e-6
let w4 = t1+90e-6
let w5 = t1+110e-6
let w6 = t1+130e-6
let w7 = t1+150e-6
meas tran chop_zero avg vo from=$&w0 to=$&w1
meas tran chop_top max vo from=$&w0 to=$&w1
meas tran chop_bottom min vo from=$&w0 to=$&w1
meas tran chop_step avg vo from=$&w2 to=$&w3
meas tran chop_high avg vo from=$&w4 to=$&w5
meas tran chop_low avg vo from=$&w6 to=$&w7
meas tran ip_high avg i(vip) from=$&w4 to=$&w5
meas tran in_high avg i(vin) from=$&w4 to=$&w5
meas tran ip_low avg i(vip) from=$&w6 to=$&w7
meas tran in_low avg i(vin) from=$&w6 to=$&w7

let chop_offset_uv = abs(chop_zero)/20*1e6
let chop_ripple_mv = (chop_top-chop_bottom)*1000
* ripple against the continuous residual of the same run at the output (vo_low)
let chop_ripple_ratio = chop_ripple_mv/(abs(vo_low)*1000)
let chop_gain = (chop_step-chop_zero)/2e-3
let chop_gain_db = db(chop_gain)
let chop_gain_diff_db = abs(chop_gain_db-gain_db)
* large-signal error at +-50 mV against the chopped small-signal gain
let error_high = (chop_high-chop_zero-chop_gain*50e-3)/(chop_gain*50e-3)
let error_low = (chop_low-chop_zero+chop_gain*50e-3)/(chop_gain*50e-3)
let chop_range_error_pct = 100*abs(error_high)
if abs(error_low) gt abs(error_high)
  let chop_range_error_pct = 100*abs(error_low)
end
* mean current into each input pin, the larger of the two pins and levels
let chop_input_na = abs(ip_high)*1e9
foreach current in_high ip_low in_low
  if abs($current)*1e9 gt chop_input_na
    let chop_input_na = abs($current)*1e9
  end
end
print chop_gain_db chop_gain_diff_db chop_offset_uv chop_ripple_mv chop_ripple_ratio chop_range_error_pct chop_input_na
.endc
.end
