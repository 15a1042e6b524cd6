* LEPBRIDGE ac: closed-loop gain through 2.5 kOhm arms into 20 pF
.include $ROOT/spice/lep_afe.spice

* Supplies and bias
Vdda vdda 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Ibias vdda ibias 10u
Rbias vdda ibias 10Meg

* Bridge at its common mode, 1 V differential ac split over the arms
Vcm bcm 0 {vdd/2+cm_shift}
Vdp bp bcm dc 0 ac 0.5
Vdn bn bcm dc 0 ac -0.5
Rap bp inp 2.5k
Ran bn inn 2.5k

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
ac dec 20 10 10Meg
let g = db(v(outp)-v(outn))
meas ac gain_min_db min g from=10 to=10k
meas ac gain_max_db max g from=10 to=10k
meas ac gain_1k_db find g at=1k
meas ac f3db when g=gain_1k_db-3
let f3db_khz = f3db/1000
print f3db_khz

* gain curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata ac_response.txt g

* gain against common mode at 1 kHz, after the row figures. The bridge common
* mode is moved by alter, not alterparam, because a reset expands the whole
* netlist again.
setplot const
let vmid = @vdda[dc]/2
let vcm_now = vmid-0.25
alter vcm dc = $&vcm_now
ac lin 1 1k 1k
let gain_cm_low_db = db(v(outp)-v(outn))
print gain_cm_low_db
let vcm_now = vmid
alter vcm dc = $&vcm_now
ac lin 1 1k 1k
let gain_cm_mid_db = db(v(outp)-v(outn))
print gain_cm_mid_db
let vcm_now = vmid+0.25
alter vcm dc = $&vcm_now
ac lin 1 1k 1k
let gain_cm_high_db = db(v(outp)-v(outn))
print gain_cm_high_db
.endc
.end
