* LEPBRIDGE trim: input-referred trim span with the inputs on vcm
.include $ROOT/spice/lep_afe.spice
.param calon=1 vdiff=0
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=1

* Supplies and bias: exactly 10 uA into ibias, as the pin is defined. Every trim
* unit is a fixed share of it, so a shunt from vdda beside the source would add
* its (vdda - v(ibias))/R to the pin and lift the span with it.
Vdda vdda 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Ibias vdda ibias 10u

* Bridge at its common mode, with a dc differential for the gain
Vcm bcm 0 {vdd/2}
Vdp bp bcm {vdiff/2}
Vdn bn bcm {-vdiff/2}
Rap bp inp 2.5k
Ran bn inn 2.5k

* Calibration controls through kit cells
Vcal calin 0 {calon*dvdd}
Vt0 tin0 0 {b0*dvdd}
Vt1 tin1 0 {b1*dvdd}
Vt2 tin2 0 {b2*dvdd}
Vt3 tin3 0 {b3*dvdd}
Vt4 tin4 0 {b4*dvdd}
Vt5 tin5 0 {b5*dvdd}
Vt6 tin6 0 {b6*dvdd}
xtcal calin 0 0 dvdd dvdd cal sky130_fd_sc_hd__buf_2
xtstb 0 0 0 dvdd dvdd strobe sky130_fd_sc_hd__buf_2
xtph 0 0 0 dvdd dvdd chop_ph sky130_fd_sc_hd__buf_2
xtgd 0 0 0 dvdd dvdd chop_gd sky130_fd_sc_hd__buf_2
xt0 tin0 0 0 dvdd dvdd trim0 sky130_fd_sc_hd__buf_2
xt1 tin1 0 0 dvdd dvdd trim1 sky130_fd_sc_hd__buf_2
xt2 tin2 0 0 dvdd dvdd trim2 sky130_fd_sc_hd__buf_2
xt3 tin3 0 0 dvdd dvdd trim3 sky130_fd_sc_hd__buf_2
xt4 tin4 0 0 dvdd dvdd trim4 sky130_fd_sc_hd__buf_2
xt5 tin5 0 0 dvdd dvdd trim5 sky130_fd_sc_hd__buf_2
xt6 tin6 0 0 dvdd dvdd trim6 sky130_fd_sc_hd__buf_2

xdut inp inn outp outn ibias cal strobe trim0 trim1 trim2 trim3 trim4 trim5 trim6 dec
+ chop_ph chop_gd vdda dvdd 0 lep_afe
Clp outp 0 20p
Cln outn 0 20p
xdecload dec 0 0 dvdd dvdd decl sky130_fd_sc_hd__buf_2

.control
* gain from two dc points with the bridge connected
alterparam calon = 0
alterparam vdiff = 2m
reset
op
let point = v(outp)-v(outn)
set last = $curplot
setplot const
let vo_plus = {$last}.point
alterparam vdiff = -2m
reset
op
let point = v(outp)-v(outn)
set last = $curplot
setplot const
let vo_minus = {$last}.point
let gain = (vo_plus-vo_minus)/4e-3
print gain

* codes 64, 0 and 127 with the inputs tied to vcm
alterparam calon = 1
alterparam vdiff = 0
reset
op
let point = v(outp)-v(outn)
set last = $curplot
setplot const
let vo_mid = {$last}.point
alterparam b6 = 0
reset
op
let point = v(outp)-v(outn)
set last = $curplot
setplot const
let vo_zero = {$last}.point
alterparam b0 = 1
alterparam b1 = 1
alterparam b2 = 1
alterparam b3 = 1
alterparam b4 = 1
alterparam b5 = 1
alterparam b6 = 1
reset
op
let point = v(outp)-v(outn)
set last = $curplot
setplot const
let vo_full = {$last}.point

* a larger code lowers the output, so code 0 gives the upper end of the range
let span_up_mv = (vo_zero-vo_mid)/gain*1000
let span_down_mv = (vo_mid-vo_full)/gain*1000
let step_mv = (vo_zero-vo_full)/gain/127*1000
let span_mv = span_up_mv
if span_down_mv lt span_up_mv
  let span_mv = span_down_mv
end
print span_up_mv span_down_mv step_mv span_mv
.endc
.end
