* LEPBRIDGE range: large-signal transfer to +-50 mV at the input, choppers static
.include $ROOT/spice/lep_afe.spice

* Supplies and bias
Vdda vdda 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Ibias vdda ibias 10u
Rbias vdda ibias 10Meg

* Bridge with half of the differential input on each arm
Vcm bcm 0 {vdd/2+cm_shift}
Vd dp bcm 0
Ed dn bcm dp bcm -1
Rap dp inp 2.5k
Ran dn inn 2.5k

* Calibration controls held by kit cells: cal low, strobe low, trim mid-scale,
* choppers static in phase A
xtcal 0 0 0 dvdd dvdd cal sky130_fd_sc_hd__buf_2
xtstb 0 0 0 dvdd dvdd strobe sky130_fd_sc_hd__buf_2
xtph 0 0 0 dvdd dvdd chop_ph sky130_fd_sc_hd__buf_2
xtgd 0 0 0 dvdd dvdd chop_gd sky130_fd_sc_hd__buf_2
xt0 0 0 0 dvdd dvdd trim0 sky130_fd_sc_hd__buf_2
xt1 0 0 0 dvdd dvdd trim1 sky130_fd_sc_hd__buf_2
xt2 0 0 0 dvdd dvdd trim2 sky130_fd_sc_hd__buf_2
xt3 0 0 0 dvdd dvdd trim3 sky130_fd_sc_hd__buf_2
xt4 0 0 0 dvdd dvdd trim4 sky130_fd_sc_hd__buf_2
xt5 0 0 0 dvdd dvdd trim5 sky130_fd_sc_hd__buf_2
xt6 dvdd 0 0 dvdd dvdd trim6 sky130_fd_sc_hd__buf_2

xdut inp inn outp outn ibias cal strobe trim0 trim1 trim2 trim3 trim4 trim5 trim6 dec
+ chop_ph chop_gd vdda dvdd 0 lep_afe
Clp outp 0 20p
Cln outn 0 20p
xdecload dec 0 0 dvdd dvdd decl sky130_fd_sc_hd__buf_2

.control
* Every operating point of this circuit takes dynamic gmin stepping (about 6 s
* at tt), so the bench takes four: the small-signal gain at zero input from
* .tf, then the ends and the middle of the range. The input is twice vd.
tf v(outp,outn) vd
let gain_tf = transfer_function/2
set tfplot = $curplot
dc vd -25m 25m 25m
let gain = {$tfplot}.gain_tf
let gain_db = db(gain)
let vo = v(outp)-v(outn)
let swing_bottom_v = vo[0]
let vo_zero = vo[1]
let swing_top_v = vo[2]

* error of each end against the small-signal gain times the input
let error_top = (swing_top_v-vo_zero-gain*50e-3)/(gain*50e-3)
let error_bottom = (swing_bottom_v-vo_zero+gain*50e-3)/(gain*50e-3)
let range_error_pct = 100*abs(error_top)
if abs(error_bottom) gt abs(error_top)
  let range_error_pct = 100*abs(error_bottom)
end
print gain_db swing_top_v swing_bottom_v range_error_pct
.endc
.end
