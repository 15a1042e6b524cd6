* LEPBRIDGE stb, follower loops: each loop broken at the drain of its shunt cascode
* benches/stb.py adds the break to lep_core: an inductor carries the shunt's dc
* current into the follower source, a 1 F capacitor returns its ac current to
* vret_TAG, and itest_TAG injects the test current at the follower source.
.include $ROOT/spice/lep_afe.spice
.param ac_p=0 ac_n=0 ac_fp=0 ac_fn=0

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
foreach tag p n fp fn
  alterparam ac_$tag = 1
  reset
  ac dec 20 100 1G
  let loop = -i(v.xdut.xcore.vret_$tag)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac t0_db find loop_db at=100
  meas ac phase0 find loop_phase at=100
  meas ac crossover when loop_db=0
  meas ac phase_fc find loop_phase at=crossover
  let point_pm = 180 + phase_fc
  let point_fc = crossover/1e6
  set last = $curplot
  setplot const
  let pm_fvf_{$tag}_deg = {$last}.point_pm
  let fc_fvf_{$tag}_mhz = {$last}.point_fc
  let t0_fvf_{$tag}_db = {$last}.t0_db
  let phase0_fvf_{$tag}_deg = {$last}.phase0
  print pm_fvf_{$tag}_deg fc_fvf_{$tag}_mhz t0_fvf_{$tag}_db phase0_fvf_{$tag}_deg
  setplot {$last}
  alterparam ac_$tag = 0
end
.endc
.end
