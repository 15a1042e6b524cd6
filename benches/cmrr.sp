* LEPBRIDGE cmrr: CMRR at 50 Hz after a trim search by alter
.include $ROOT/spice/lep_afe.spice

* Supplies and bias
Vdda vdda 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Ibias vdda ibias 10u
Rbias vdda ibias 10Meg

* Bridge at its common mode
Vcm bcm 0 dc {vdd/2+cm_shift} ac 0
Vdp bp bcm dc 0 ac 0.5
Vdn bn bcm dc 0 ac -0.5
Rap bp inp 2.5k
Ran bn inn 2.5k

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
* trim search as the logic does it: the trial bit stays when the output is
* positive. The trim inputs are moved by alter, not alterparam, because a
* reset expands the whole netlist again (about 1 s a reset at tt).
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
* the last operating point holds the final code when its bit stayed
if residual lt 0
  op
  let residual = v(outp)-v(outn)
end
let residual_mv = residual*1000
print residual_mv

* differential and common-mode gain at 50 Hz, calibration off
alter vcal dc = 0
ac lin 1 50 50
let point = mag(v(outp)-v(outn))
set last = $curplot
setplot const
let gain_dm = {$last}.point
alter @vdp[acmag] = 0
alter @vdn[acmag] = 0
alter @vcm[acmag] = 1
ac lin 1 50 50
let point = mag(v(outp)-v(outn))
set last = $curplot
setplot const
let gain_cm = {$last}.point
let cmrr_db = db(gain_dm/gain_cm)
print cmrr_db
.endc
.end
