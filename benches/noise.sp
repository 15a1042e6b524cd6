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
set gain_plot = $curplot
print all > noise_devices.txt

* Chopped-mode estimate at f = 50 kHz. ngspice has no periodic noise analysis,
* so this is an estimate from .noise of the circuit held in phase A: the
* output chopper folds the output noise at each odd harmonic n*f down to
* baseband with weight 8/(pi^2 n^2), and the sum over n = 1 to 199 (weights
* 0.998 of 1) is referred to the input by the gain at 1 kHz. The 10 Hz figure
* takes the density at n*f, the 1 kHz figure the mean of n*f - 1 kHz and
* n*f + 1 kHz. Each .noise leaves its totals plot current, and its spectrum
* is the plot before it.
let gain_1k = onoise_spectrum/inoise_spectrum
setplot const
let n_odd = 2*vector(100)+1
let weight = 8/(pi^2*n_odd^2)
noise v(outp,outn) Vdp lin 100 50k 9.95Meg
setplot previous
let folded = mean(weight*onoise_spectrum^2)*length(weight)
let floor = inoise_spectrum[0]
set last = $curplot
setplot const
let folded_10 = {$last}.folded
* the phase-A input density at f itself, beside the estimate: the terms of
* n = 3 and above see the closed loop's roll-off, so the estimate can fall
* below it
let chop_floor_50k_nv = {$last}.floor*1e9
noise v(outp,outn) Vdp lin 100 49k 9.949Meg
setplot previous
let folded = mean(weight*onoise_spectrum^2)*length(weight)
set low = $curplot
noise v(outp,outn) Vdp lin 100 51k 9.951Meg
setplot previous
let folded = mean(weight*onoise_spectrum^2)*length(weight)
set high = $curplot
setplot const
let folded_1k = ({$low}.folded+{$high}.folded)/2
let chop_vn_10_nv = sqrt(folded_10)/{$gain_plot}.gain_1k*1e9
let chop_vn_1k_nv = sqrt(folded_1k)/{$gain_plot}.gain_1k*1e9
print chop_vn_10_nv chop_vn_1k_nv chop_floor_50k_nv
.endc
.end
