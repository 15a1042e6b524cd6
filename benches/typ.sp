* LEPBRIDGE typ: power-up, calibration, then one period of 1 kHz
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

* Bridge at vdda/2; 2 mV peak differential at 1 kHz from 260 us, after done
Vcm bcm 0 pwl 0 0 10u {vdd/2}
Vdp bp bcm sin 0 1m 1k 260u
Vdn bn bcm sin 0 -1m 1k 260u
Rap bp inp 2.5k
Ran bn inn 2.5k

xdut inp inn outp outn ibias clk rst_n done vdda dvdd 0 lepbridge
Clp outp 0 20p
Cln outn 0 20p
Cdone done 0 5f
Vhalf half 0 {dvdd/2}

.control
tran 100n 1260u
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
.endc
.end
