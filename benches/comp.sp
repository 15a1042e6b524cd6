LEPBRIDGE comparator trip point by binary search

* defaults for a run by hand
.param vdd=5.0 dvdd=1.8
.param vdiff=0 vcm_in=3.0

* supplies
Vvdda vdda 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vvss vss 0 0

* inputs, as the amplifier outputs with their 20 pF loads
Vsrcp srcp 0 {vcm_in + vdiff/2}
Vsrcn srcn 0 {vcm_in - vdiff/2}
Rsrcp srcp outp 1Meg
Rsrcn srcn outn 1Meg
Cloadp outp vss 20p
Cloadn outn vss 20p

* strobe and enable
Vclk clk_src 0 PULSE(0 {vdd} 2u 20n 20n 10u 20u)
Rclk clk_src clk_hv 50
Ven en_src 0 {vdd}
Ren en_src en_hv 50

* bias current, as from lep_bias
Ibias vdda ib_comp 10u
Rbias vdda ib_comp 10Meg

Xdut outp outn clk_hv en_hv dec ib_comp dvdd vdda vss lep_comp

* dec drives one kit buffer, as in lep_afe
Xload dec vss vss dvdd dvdd dec_buf sky130_fd_sc_hd__buf_1
Cbuf dec_buf vss 5f

* The latch sees about 16 mV for every mV at the inputs, and the default
* reltol of 1e-3 (5 mV at 5 V) lets solver error decide near the trip point.
.option reltol=1e-5

.control
set num_threads=1
save v(dec) v(dvdd)

* The decision is read just before the second strobe, after a whole reset
* phase, so it also shows that the set-reset latch held it. Each run's plot
* is destroyed once read, so a run that fails leaves no stale dec behind.
let low = -20m
let high = 20m
let steps = 14

* Both ends of the window must decide opposite ways, or there is no trip
* point to find and no figure is printed.
alterparam vdiff = $&low
reset
tran 50n 21.9u
let level = v(dec)[length(v(dec)) - 1] / v(dvdd)[length(v(dec)) - 1]
set level_low = "$&level"
destroy all

alterparam vdiff = $&high
reset
tran 50n 21.9u
let level = v(dec)[length(v(dec)) - 1] / v(dvdd)[length(v(dec)) - 1]
set level_high = "$&level"
destroy all

let level_low = $level_low
let level_high = $level_high
if level_low > 0.2 or level_high < 0.8
  echo "no trip point between -20 mV and +20 mV (dec at $level_low and $level_high of dvdd)"
  quit 1
end

* binary search
let step = 0
while step < steps
  let middle = (low + high) / 2
  alterparam vdiff = $&middle
  reset
  tran 50n 21.9u
  let level = v(dec)[length(v(dec)) - 1] / v(dvdd)[length(v(dec)) - 1]
  set level_now = "$&level"
  destroy all
  let level = $level_now
  if level > 0.8
    let high = middle
  else
    if level < 0.2
      let low = middle
    else
      echo "dec undecided at $&middle V ($level_now of dvdd)"
      quit 1
    end
  end
  let step = step + 1
end

* A positive trip point means outp must exceed outn to raise dec.
let trip = (low + high) / 2
let offset_signed_mv = trip * 1000
let offset_mv = abs(offset_signed_mv)
echo "offset_mv = $&offset_mv"
echo "offset_signed_mv = $&offset_signed_mv"
.endc

.end
