* LEPBRIDGE typ: power-up, calibration, one period of 1 kHz, then the chopped
* mode at zero input; writes the waveforms of the datasheet's calibration and
* chopper-ripple plots
.include $ROOT/spice/lep_afe.spice
.include $ROOT/spice/lepbridge.spice

* Supplies ramp in 10 us, the bench current is on from the start
Vdda vdda 0 pwl 0 0 10u {vdd}
Vdvdd dvdd 0 pwl 0 0 10u {dvdd}
Ibias vdda ibias 10u
Rbias vdda ibias 10Meg

* 50 kHz clock and reset through 50 Ohm; rst_n rises at 70 us
Vclk clks 0 pulse 0 {dvdd} 0 20n 20n 9.98u 20u
Rclk clks clk 50
Vrst rsts 0 pwl 0 0 70u 0 70.02u {dvdd}
Rrst rsts rst_n 50

* Bridge at vdda/2; 2 mV peak differential at 1 kHz from 260 us, after done,
* for one period only
Vcm bcm 0 pwl 0 0 10u {vdd/2}
Bdp bp bcm v = (time > 260u && time < 1260u) ? 1m*sin(2*pi*1k*(time-260u)) : 0
Bdn bn bcm v = (time > 260u && time < 1260u) ? -1m*sin(2*pi*1k*(time-260u)) : 0
Rap bp inp 2.5k
Ran bn inn 2.5k

* Continuous mode until 1260 us, then chop rises and chop_clk runs at 500 kHz
* from 1261 us: the choppers swap every 10 us from about 1273 us (f = 50 kHz)
Vchop chops 0 pwl 0 0 1260u 0 1260.02u {dvdd}
Rchop chops chop 50
Vchopclk chopclks 0 pulse 0 {dvdd} 1261u 20n 20n 0.98u 2u
Rchopclk chopclks chop_clk 50

xdut inp inn outp outn ibias clk rst_n done chop chop_clk vdda dvdd 0 lepbridge
Clp outp 0 20p
Cln outn 0 20p
Cdone done 0 5f
Vhalf half 0 {dvdd/2}

.control
* XSPICE devices make ngspice lower trtol to 1 for the whole circuit, which the
* comparator's decisions need during calibration (done at about 240 us). From
* 250 us the run resumes at the default tolerance of 7 (as the cal bench's tail).
stop when time > 250u
tran 100n 1320u
set xtrtol=7
delete all
resume
let vo = v(outp)-v(outn)
meas tran t_done when v(done)=v(half) rise=1
let done_us = (t_done-70e-6)*1e6

* 1 kHz component of the output over one period
let phase = 2*pi*1000*(time-260e-6)
let in_phase = vo*sin(phase)
let quadrature = vo*cos(phase)
meas tran a_sin integ in_phase from=260u to=1260u
meas tran a_cos integ quadrature from=260u to=1260u
let amplitude = 2*sqrt(a_sin^2+a_cos^2)/1e-3
let gain_db = db(amplitude/2e-3)

* 5 V supply current after calibration
meas tran i_vdda avg i(Vdda) from=260u to=1260u
let idd_ma = -i_vdda*1000
print done_us gain_db idd_ma

* waveforms for the datasheet: calibration up to 260 us, the chopped ripple
* after 1260 us
let trim_code = 0*v(half)
let weight = 1
foreach node trim0 trim1 trim2 trim3 trim4 trim5 trim6
  let trim_code = trim_code + weight*(v(xdut.$node) gt v(half))
  let weight = weight*2
end
set wr_singlescale
set wr_vecnames
wrdata typ_waveform.txt vo v(xdut.cal) v(xdut.strobe) v(xdut.dec) v(done) trim_code v(xdut.chop_ph)
.endc
.end
