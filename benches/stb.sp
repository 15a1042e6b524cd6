* LEPBRIDGE stb, differential and common-mode loop gain into 20 pF (run by benches/stb.py)
* The loops are broken at the feedback follower gates behind chop_fb, which
* draw no current, so an inductor carries the operating point and a capacitor
* the injection.
.include $ROOT/spice/lep_afe.spice

* Supplies and bias
Vdda vdda 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Ibias vdda ibias 10u
Rbias vdda ibias 10Meg

* Bridge at its common mode
Vcm bcm 0 {vdd/2+cm_shift}
Rap bcm inp 2.5k
Ran bcm inn 2.5k

* Calibration controls held by kit cells: cal low, strobe low, trim mid-scale,
* choppers static in phase A
xtcal 0 0 0 dvdd dvdd cal sky130_fd_sc_hd__buf_2
xtstb 0 0 0 dvdd dvdd strobe sky130_fd_sc_hd__buf_2
xt0 0 0 0 dvdd dvdd trim0 sky130_fd_sc_hd__buf_2
xt1 0 0 0 dvdd dvdd trim1 sky130_fd_sc_hd__buf_2
xt2 0 0 0 dvdd dvdd trim2 sky130_fd_sc_hd__buf_2
xt3 0 0 0 dvdd dvdd trim3 sky130_fd_sc_hd__buf_2
xt4 0 0 0 dvdd dvdd trim4 sky130_fd_sc_hd__buf_2
xt5 0 0 0 dvdd dvdd trim5 sky130_fd_sc_hd__buf_2
xt6 dvdd 0 0 dvdd dvdd trim6 sky130_fd_sc_hd__buf_2
xtph 0 0 0 dvdd dvdd chop_ph sky130_fd_sc_hd__buf_2
xtgd 0 0 0 dvdd dvdd chop_gd sky130_fd_sc_hd__buf_2

* The blocks of lep_afe, with the feedback gates on gfp and gfn
xls_cal cal cal_hv cal_hv_b dvdd vdda 0 lep_ls
xls_strobe strobe clk_hv clk_hv_b dvdd vdda 0 lep_ls
xls_ph chop_ph ph_hv ph_hv_b dvdd vdda 0 lep_ls
xls_gd chop_gd gd_hv gd_hv_b dvdd vdda 0 lep_ls
xbias ibias cal_hv cal_hv_b ib_sf ibp_core ibn_core ibp_omir ibn_omir ib_dac ib_comp vcm
+ vocm vdda 0 lep_bias
xnov ph_hv gd_hv pha_b phb_b pha_o_b phb_o_b park_b vdda 0 lep_nov
xchin inp inn inpc innc pha_b phb_b vdda 0 lep_chop_in
xsf inpc innc vcm cal_hv sfp sfn ib_sf vdda 0 lep_sf
xcore sfp sfn gfp gfn sump sumn rfmid ibp_core ibn_core vdda 0 lep_core
xomir sump sumn obp obn rfmid vocm ibp_omir ibn_omir vdda 0 lep_omir
xchout obp obn outp outn pha_o_b phb_o_b park_b vdda 0 lep_chop_out
xchfb outp outn fbp fbn pha_b phb_b vdda vdda 0 lep_chop_out
xdac trim0 trim1 trim2 trim3 trim4 trim5 trim6 cal sump sumn ib_dac dvdd vdda 0 lep_dac
xcomp outp outn clk_hv cal_hv dec ib_comp dvdd vdda 0 lep_comp
xdecload dec 0 0 dvdd dvdd decl sky130_fd_sc_hd__buf_2
Clp outp 0 20p
Cln outn 0 20p

* Loop break
Lbp fbp gfp 1e6
Lbn fbn gfn 1e6
Cbp gfp injp 1
Cbn gfn injn 1
Vinjp injp 0 dc 0 ac 1
Vinjn injn 0 dc 0 ac 1 180

.control
ac dec 20 10 100Meg
let tdm = -(v(fbp)-v(fbn))/(v(gfp)-v(gfn))
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
meas ac fc_dm when tdm_db=0
meas ac ph_dm find tdm_ph at=fc_dm
let pm_dm_deg = 180 + ph_dm
let fc_dm_khz = fc_dm/1000
meas ac t0_dm_db find tdm_db at=10
print pm_dm_deg fc_dm_khz

alter @vinjn[acphase] = 0
ac dec 20 10 100Meg
let tcm = -(v(fbp)+v(fbn))/(v(gfp)+v(gfn))
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac fc_cm when tcm_db=0
meas ac ph_cm find tcm_ph at=fc_cm
let pm_cm_deg = 180 + ph_cm
let fc_cm_khz = fc_cm/1000
meas ac t0_cm_db find tcm_db at=10
print pm_cm_deg fc_cm_khz
.endc
.end
