* LEPBRIDGE drift: offset against temperature in both modes, trim found at 27 C
.include $ROOT/spice/lep_afe.spice

* Supplies and bias
Vdda vdda 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Ibias vdda ibias 10u
Rbias vdda ibias 10Meg

* Bridge at zero differential input, common mode at vdda/2
Vcm bcm 0 {vdd/2}
Rap bcm inp 2.5k
Ran bcm inn 2.5k

* Calibration controls through kit cells: cal high, trim at mid-scale to start
Vcal calin 0 {dvdd}
Vt0 tin0 0 0
Vt1 tin1 0 0
Vt2 tin2 0 0
Vt3 tin3 0 0
Vt4 tin4 0 0
Vt5 tin5 0 0
Vt6 tin6 0 {dvdd}
xtcal calin 0 0 dvdd dvdd cal sky130_fd_sc_hd__buf_2
xtstb 0 0 0 dvdd dvdd strobe sky130_fd_sc_hd__buf_2
xt0 tin0 0 0 dvdd dvdd trim0 sky130_fd_sc_hd__buf_2
xt1 tin1 0 0 dvdd dvdd trim1 sky130_fd_sc_hd__buf_2
xt2 tin2 0 0 dvdd dvdd trim2 sky130_fd_sc_hd__buf_2
xt3 tin3 0 0 dvdd dvdd trim3 sky130_fd_sc_hd__buf_2
xt4 tin4 0 0 dvdd dvdd trim4 sky130_fd_sc_hd__buf_2
xt5 tin5 0 0 dvdd dvdd trim5 sky130_fd_sc_hd__buf_2
xt6 tin6 0 0 dvdd dvdd trim6 sky130_fd_sc_hd__buf_2

* Chopper phases as lep_cal makes them from a 500 kHz chop_clk: chop_ph swaps
* every 10 us from 10 us (f = 50 kHz), chop_gd is high for the 2 us after each
* swap. Both are low at the operating point, so the searches run in phase A.
Vph phs 0 pulse 0 {dvdd} 10u 20n 20n 9.98u 20u
Vgd gds 0 pulse 0 {dvdd} 10u 20n 20n 1.98u 10u
xtph phs 0 0 dvdd dvdd chop_ph sky130_fd_sc_hd__buf_2
xtgd gds 0 0 dvdd dvdd chop_gd sky130_fd_sc_hd__buf_2

xdut inp inn outp outn ibias cal strobe trim0 trim1 trim2 trim3 trim4 trim5 trim6 dec
+ chop_ph chop_gd vdda dvdd 0 lep_afe
Clp outp 0 20p
Cln outn 0 20p
xdecload dec 0 0 dvdd dvdd decl sky130_fd_sc_hd__buf_2

.control
* trim search at 27 C as the logic does it, as in the cmrr bench
option temp = 27
let dv = @vdvdd[dc]
let residual = 0
foreach bit 6 5 4 3 2 1 0
  alter vt$bit dc = $&dv
  op
  let residual = v(outp)-v(outn)
  if residual lt 0
    alter vt$bit dc = 0
  end
end

* continuous mode: the code held, cal low, offset at 27, -40 and 125 C
alter vcal dc = 0
op
let point = (v(outp)-v(outn))/20*1e6
set last = $curplot
setplot const
let cont_offset_27_uv = {$last}.point
option temp = -40
op
let point = (v(outp)-v(outn))/20*1e6
set last = $curplot
setplot const
let cont_offset_m40_uv = {$last}.point
option temp = 125
op
let point = (v(outp)-v(outn))/20*1e6
set last = $curplot
setplot const
let cont_offset_125_uv = {$last}.point

* chopped mode: mean over one whole chop period [30 us, 50 us], after a
* settling period, at the same three temperatures
option temp = 27
tran 200n 50u
let vo = v(outp)-v(outn)
meas tran mean avg vo from=30u to=50u
set last = $curplot
setplot const
let chop_offset_27_uv = {$last}.mean/20*1e6
option temp = -40
tran 200n 50u
let vo = v(outp)-v(outn)
meas tran mean avg vo from=30u to=50u
set last = $curplot
setplot const
let chop_offset_m40_uv = {$last}.mean/20*1e6
option temp = 125
tran 200n 50u
let vo = v(outp)-v(outn)
meas tran mean avg vo from=30u to=50u
set last = $curplot
setplot const
let chop_offset_125_uv = {$last}.mean/20*1e6

* drift: the steeper of the two slopes from 27 C
let cont_drift_uv_c = abs(cont_offset_m40_uv-cont_offset_27_uv)/67
if abs(cont_offset_125_uv-cont_offset_27_uv)/98 gt cont_drift_uv_c
  let cont_drift_uv_c = abs(cont_offset_125_uv-cont_offset_27_uv)/98
end
let chop_drift_uv_c = abs(chop_offset_m40_uv-chop_offset_27_uv)/67
if abs(chop_offset_125_uv-chop_offset_27_uv)/98 gt chop_drift_uv_c
  let chop_drift_uv_c = abs(chop_offset_125_uv-chop_offset_27_uv)/98
end
print cont_offset_m40_uv cont_offset_27_uv cont_offset_125_uv cont_drift_uv_c
print chop_offset_m40_uv chop_offset_27_uv chop_offset_125_uv chop_drift_uv_c
.endc
.end
