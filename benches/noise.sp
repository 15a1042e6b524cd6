* LEPBRIDGE noise: input-referred noise from .noise, by group
.include $ROOT/spice/lep_afe.spice

* Supplies and bias
Vdda vdda 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Ibias vdda ibias 10u
Rbias vdda ibias 10Meg

* The bridge arms are noiseless because their noise belongs to the sensor
Vcm bcm 0 {vdd/2}
Vdp bp bcm dc 0 ac 1
Rap bp inp 2.5k noisy=0
Ran bcm inn 2.5k noisy=0

* Calibration controls held by kit cells: cal low, strobe low, trim mid-scale
xtcal 0 0 0 dvdd dvdd cal sky130_fd_sc_hd__buf_2
xtstb 0 0 0 dvdd dvdd strobe sky130_fd_sc_hd__buf_2
xt0 0 0 0 dvdd dvdd trim0 sky130_fd_sc_hd__buf_2
xt1 0 0 0 dvdd dvdd trim1 sky130_fd_sc_hd__buf_2
xt2 0 0 0 dvdd dvdd trim2 sky130_fd_sc_hd__buf_2
xt3 0 0 0 dvdd dvdd trim3 sky130_fd_sc_hd__buf_2
xt4 0 0 0 dvdd dvdd trim4 sky130_fd_sc_hd__buf_2
xt5 0 0 0 dvdd dvdd trim5 sky130_fd_sc_hd__buf_2
xt6 dvdd 0 0 dvdd dvdd trim6 sky130_fd_sc_hd__buf_2

xdut inp inn outp outn ibias cal strobe trim0 trim1 trim2 trim3 trim4 trim5 trim6 dec
+ vdda dvdd 0 lep_afe
Clp outp 0 20p
Cln outn 0 20p
xdecload dec 0 0 dvdd dvdd decl sky130_fd_sc_hd__buf_2

.control
* spectrum and the integral from 0.1 Hz to 1 kHz
noise v(outp,outn) Vdp dec 10 0.1 1k
setplot noise2
let vn_int_uv = inoise_total*1e6
print vn_int_uv

* input noise density for the datasheet
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt noise1.inoise_spectrum

* every device at 1 kHz, grouped by the post script
noise v(outp,outn) Vdp dec 1 1k 1k 1
let vn_1k_nv = inoise_spectrum*1e9
print vn_1k_nv
print all > noise_devices.txt
.endc
.end
