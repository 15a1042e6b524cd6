# LEPBRIDGE

LEPBRIDGE is a calibrated instrumentation amplifier for the bridge-sensor channel
of an industrial pressure and strain transmitter, on SKY130. It amplifies the
differential output of a resistive bridge by 20 (26.02 dB) from 10 Hz to 10 kHz,
and a start-up calibration trims its input offset below 0.5 mV at the
temperature and supply at which it ran (the held code does not follow a later
change; a pulse on rst_n calibrates again). The analog part
runs from a 4.5 to 5.5 V supply (VDDA) on the kit's 5 V devices, the
calibration logic from a 1.62 to 1.98 V supply (DVDD), over -40 to 125 °C.

The amplifier is the current-balancing instrumentation amplifier of the ECG
report (*Low Noise Amplifier for an Electro-Cardiogram Integrated Circuit Analog
Front End*, Chapter 2) moved to the 5 V devices. Each V-to-I pair is a
gm-boosted flipped-voltage-follower cell whose NMOS followers sit in isolated
p-wells tied to their sources. The gain is set by RS of 10 kΩ and RF of 200 kΩ,
built from 5 kΩ res_high_po units.

A chopped mode, which the specification leaves for later work, is built as
well: with the pin chop high after calibration, three choppers (at the inputs,
in the feedback path and at the outputs) swap at 50 kHz from a 500 kHz chop_clk,
which moves the residual offset and the 1/f noise of the amplifier to the chop
frequency. With chop low the choppers hold still and the amplifier is the
continuous one that the specification signs off.

## Block diagram

```
          lep_chop_in    lep_sf              lep_core                     lep_omir          lep_chop_out
 inp --[PMOS swap]--[switch]--+ PMOS   +-> input V-to-I across RS --+   diode loads --> 1:4 mirrors --[swap, park]--> outp, outn
 inn --[PMOS swap]--[switch]--+ followers                           |-> sump, sumn                                  (20 pF each)
 vcm --[shunt during cal]                                           |   CMFB amplifier <-- RF centre tap
                              +-- feedback V-to-I across RF <--[lep_chop_out: swap]-------------------------------+
                                                             ^ trim current
 ibias --> lep_bias --> every block                      lep_dac <-- trim[6:0]
 clk, rst_n, chop, chop_clk --> lep_cal (SystemVerilog, d_cosim) -- cal, strobe --> lep_ls --> switches, lep_comp <-- outp, outn
                    ^                  |                                                      |
                    |                  +-- chop_ph, chop_gd --> lep_ls --> lep_nov --> the three choppers
                    +------------------------ dec (thick-oxide inverter on DVDD) -------------+
```

| Block | File | Contents |
|---|---|---|
| lep_sf | xschem/lep_sf.sch | PMOS source followers with their wells on their sources, cascoded degenerated sources, series PMOS input switches and shunt switches to vcm |
| lep_core | xschem/lep_core.sch | input and feedback flipped-voltage-follower cells, cascoded tails, RS and RF of 5 kΩ units, RF centre tap |
| lep_omir | xschem/lep_omir.sch | wide-swing cascoded diode loads, 1:4 output mirrors, CMFB amplifier and pull-ups |
| lep_bias | xschem/lep_bias.sch | cascoded mirrors from the 10 µA bench current to every block, vcm divider switched by cal, vocm at 0.4 VDDA |
| lep_dac | xschem/lep_dac.sch | 7-bit binary NMOS current trim DAC of 200 nA units, one extra unit on sumn during calibration |
| lep_comp | xschem/lep_comp.sch | preamplifier, latch with a hold latch, thick-oxide inverter on DVDD |
| lep_ls | xschem/lep_ls.sch | 1.8 V to 5 V level shifter (four instances: cal, strobe, chop_ph, chop_gd) |
| lep_chop_in | xschem/lep_chop_in.sch | input chopper: four PMOS switches of 100/0.5 µm, each n-well on its pin-side terminal, 154 Ω at 2.0 V, ss, 125 °C and 4.5 V (sizing note in the schematic) |
| lep_chop_out | xschem/lep_chop_out.sch | output and feedback chopper: four PMOS switches of 10/0.5 µm with their n-wells on vdda and a park switch from a to b; 1.5 kΩ at 2.3 V, ss, -40 °C and 4.5 V (sizing note in the schematic) |
| lep_nov | xschem/lep_nov.sch | 5 V two-phase generator, break before make on all three choppers, and the park phase of the output chopper during the guard after each swap |
| lep_afe | spice/lep_afe.spice | the analog blocks joined by hand |
| lepbridge | spice/lepbridge.spice | lep_afe with the calibration logic in d_cosim and its kit buffers; pins chop and chop_clk on DVDD |
| lep_cal | rtl/lep_cal.sv | successive-approximation calibration search, then the chopper phases chop_ph and chop_gd from chop_clk while chop and done are high |
| lep_amp | model/lep_amp.sv | real-number model of lep_afe, fitted by the model bench at each corner |

Each leaf cell is an xschem schematic drawn by hand, with the reason for each
size beside the device; doc/sch_*.png are their pictures (`make pictures`). The
netlists are built from the schematics by `make netlists` with the kit's
xschemrc and are not committed. The three blocks of the signal path are also
drawn, each by a short Magic script in layout/ (`make layout`) that places its
device groups at chosen coordinates and draws each net as a few wires, with the
painting helpers of layout/paint.tcl:

| Block | Floorplan | Size |
|---|---|---|
| lep_core | two mirrored halves about the RS/RF array, input cell above feedback cell, sump/sumn leaving at the top and outp/outn entering at the bottom; copies and shunts of each cell in common centroid; each NMOS follower in its own p-well over deep n-well tied to its source; RS and the tail tap at the centre of the array, a dummy at each end | 756.8 × 274.4 µm |
| lep_sf | the PMOS followers in four n-wells ABBA on their own sources, the degenerated current sources and cascodes in common centroid in one n-well above them, switches at the input edge | 176 × 153 µm |
| lep_omir | each side's diode load and quarter mirror interdigitated in one row (D D O D D D D O D D) under its cascode row, the halves mirrored, pull-ups and cascodes matched in one n-well, CMFB pair in the middle | 324 × 222 µm |

doc/layout_lep_core.png, doc/layout_lep_sf.png and doc/layout_lep_omir.png
show them. Every bench simulates their extractions (capacitance only).

## Results

Every figure below comes from run **S11**: `bash .ci/run` in a fresh clone of
commit cd20634 beside ../shared, with an empty HOME and CI=true, which ran
`signoff run` on each of the four configurations. In signoff/lepbridge.toml the
three drawn blocks (lep_core, lep_sf and lep_omir) are their extractions
(capacitance only) and every other block, the choppers and lep_nov among them,
its schematic netlist with estimated wire loads. All four configurations ended
SIGNOFF PASS. Rows with samples hold over ten fixed-seed mismatch runs at each
of the five corners (tt, ss_cold, ss_hot, ss_hot_rlow, ff_hot), and rows with a
common-mode shift at both ends of the bridge range. Only model_gain and
model_sndr come from the model, which the model bench fits to the transistors
at each corner in the same run. Every row of the specification is taken in
continuous mode (chop low), with the choppers static in phase A and their
on-resistance in the signal path.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| gain_low, closed-loop gain 10 Hz to 10 kHz | ≥ 25.6 dB | 25.921 dB | ss_hot, cm -0.25 V | drawn blocks extracted |
| gain_high | ≤ 26.4 dB | 25.989 dB | ss_cold, cm -0.25 V | drawn blocks extracted |
| offset_trimmed, after calibration | ≤ 0.5 mV | 0.215 mV | ss_hot, sample 7 | drawn blocks extracted |
| offset_untrimmed (reported only) | | 3.95 mV largest | ss_hot, sample 3 | drawn blocks extracted |
| cal_time | ≤ 200 µs | 170.04 µs | ss_cold | drawn blocks extracted |
| startup | ≤ 40 µs | 1.51 µs | ss_cold | drawn blocks extracted |
| function, step gain after calibration | 25.6 to 26.4 dB | 25.931 to 26.035 dB | ss_hot (lowest), ss_cold (highest) | drawn blocks extracted |
| cmrr at 50 Hz after calibration | ≥ 80 dB | 94.6 dB | ss_cold, cm +0.25 V | drawn blocks extracted |
| noise_1k | ≤ 40 nV/√Hz | 35.4 nV/√Hz | ss_hot | drawn blocks extracted, .noise |
| noise_integrated, 0.1 Hz to 1 kHz (stretch) | ≤ 2 µVrms | 1.66 µVrms | ss_hot | drawn blocks extracted, .noise estimate |
| pm_differential | ≥ 55° | 79.8° | ss_hot_rlow | drawn blocks extracted |
| pm_common_mode | ≥ 55° | 79.5° | tt | drawn blocks extracted |
| pm_local, four follower loops | ≥ 55° | 61.8° | ff_hot | drawn blocks extracted |
| supply_current | ≤ 1.2 mA | 0.61 mA | tt | drawn blocks extracted |
| typical_run, 1 kHz gain | 25.6 to 26.4 dB | 25.98 dB | tt | drawn blocks extracted |
| comparator_offset | ≤ 5 mV | 0.834 mV | ss_hot_rlow | schematic |
| trim_span | ≥ 16 mV | 19.12 mV | ss_hot_rlow | drawn blocks extracted |
| model_gain, model against a transistor transient at 1 and 10 kHz | ≤ 0.1 dB | 0.0073 dB | ss_hot | model fitted to the extracted blocks |
| model_sndr, 2 Vpp at 1 kHz (stretch) | ≥ 70 dB | 71.1 dB | ss_cold | model fitted to the extracted blocks |
| logic_bench, failures of the logic bench | 0 | 0 of 15,101 checks | no analog corner | RTL and gate level |
| logic_reset, unknown outputs | 0 | 0 | no analog corner | RTL and gate level |
| flow_setup, 5% derate | ≥ 0 ns | 197.79 ns | slow Liberty corner | OpenROAD |
| flow_hold, 5% derate | ≥ 0 ns | 0.2025 ns | fast Liberty corner | OpenROAD |
| flow_violations | 0 | 0 | | OpenROAD |
| comparator_offset_design (the project's own bound) | ≤ 2 mV | 0.834 mV | ss_hot_rlow | schematic |
| headroom_design, least VDS - VDSAT (the project's own bound) | ≥ 50 mV | 60.5 mV | ss_hot, cm +0.25 V (lep_omir) | drawn blocks extracted |
| loop_gain_design, differential loop gain (the project's own bound) | ≥ 43 dB | 58.5 dB | ss_hot | drawn blocks extracted |
| dec_excursion_design, dec beyond vss or dvdd (the project's own bound) | ≤ 100 mV | 39.0 mV | ff_hot, sample 8 | drawn blocks extracted |
| range_design, error at ±50 mV against the small-signal gain, choppers static (the project's own bound) | ≤ 1% | 0.097% | ss_cold, cm -0.25 V | drawn blocks extracted |

The chopped mode's rows are the project's own; the cal bench takes them in its
tail, after its continuous-mode figures and on lep_cal's own trim, at every
corner and mismatch sample (doc/datasheet.rst, Chopped mode):

| Row | Limit | Worst figure | Where | Continuous mode in the same runs |
|---|---|---|---|---|
| chop_gain_design, 2 mV step over whole chop periods | 25.6 to 26.4 dB | 25.902 to 26.009 dB | ss_hot (lowest), ss_cold (highest) | 25.931 to 26.035 dB (function) |
| chop_gain_match_design, against the continuous gain of the same run | ≤ 0.1 dB | 0.029 dB | ss_hot, sample 2 | |
| chop_offset_design, mean output over a whole period / 20 | ≤ 20 µV | 0.084 µV | ff_hot, sample 7 | 215 µV (offset_trimmed) |
| chop_ripple_design, peak to peak at zero input | ≤ 10 mV | 8.57 mV | ss_hot, sample 7 | 1.98 to 2.71 times the continuous residual at the output (5.5 times at a residual of 2 µV) |
| chop_input_current_design, mean into each input pin at ±50 mV | ≤ 50 nA | 7.16 nA | ff_hot, sample 3 | |
| chop_noise_design, density at 10 Hz estimated from .noise in phase A | ≤ 40 nV/√Hz | 25.8 nV/√Hz | ss_hot | 35.4 nV/√Hz at 1 kHz (noise_1k) |
| chop_drift_design, drift of the chopped offset, tt, four samples | ≤ 0.1 µV/°C | 0.0002 µV/°C | tt, sample 3 | 0.60 to 1.60 µV/°C (printed, no row) |

"Drawn blocks extracted" means that lep_core, lep_sf and lep_omir are their
extractions and the other blocks are schematics; signoff's own table calls such
a mixed run "on the schematic", because not every block is drawn. The
comparator bench simulates lep_comp, lep_ls and lep_bias alone. The noise bench
prints each budget group beside the total. doc/datasheet.rst gives the model's
fitted figures at every corner, the logic bench's cases, the flow's corners
and the chopped mode; doc/summary_table.rst is the table of S11 as
doc/summary_table.py writes it from the run's report.

Each drawn block has a configuration of its own that signs it off alone: zero
DRC errors in Magic and KLayout, an LVS match, extraction and one row on the
block. All three ended SIGNOFF PASS in S11. lep_core's compensation capacitors
CCP and CCN were halved for the chopped mode (design notes, Copies slower than a
swap), which took its extracted capacitance from 23.68 pF (S8) to 22.49 pF.

| Configuration | Row | Figure in S11 (tt, ss_hot, ff_cold) | Area | Extracted C | Extracted devices |
|---|---|---|---|---|---|
| signoff/lep_core.toml | core_gain, input over feedback transconductance, 25.6 to 26.4 dB; core_area ≤ 250,000 µm² | 26.017, 26.007, 26.018 dB; 207,666 µm² | 756.8 × 274.4 µm | 22.49 pF | 368 |
| signoff/lep_sf.toml | sf_gain, follower pair from inp/inn to sfp/sfn, -0.06 to 0 dB | -0.031, -0.039, -0.029 dB | 176 × 153 µm | 3.48 pF | 143 |
| signoff/lep_omir.toml | omir_ratio, differential output over summing-node current, -12.44 to -11.64 dB | -12.041 dB at all three | 324 × 222 µm | 2.30 pF | 164 |

The four crossings that the sign-off corners leave out (ff at 4.5 V and
125 °C, ff at 5.5 V and -40 °C with high resistance, sf at 4.5 V and 125 °C, fs
at 4.5 V and -40 °C) were run outside CI as run X1 (`make crossings` on the
circuit of commit 67477ca) and again as run X2 on the circuit of S8, with all
three drawn blocks extracted: every row was met in both, the closest in X2
being noise at 34.0 nV/√Hz (sf_hot) and the trim span at 17.78 mV (ff at
4.5 V). The figures are in doc/design_review.rst, case N4. They were not run
again on the circuits of S10 (the halved CCP and CCN, and the choppers) and
S11 (the trim DAC below). The trim DAC was then found short at -40 °C with low poly resistance, a
crossing none of those runs took: crossings/lepbridge.toml now also holds ss
at 4.5 V and ff at 5.5 V, both at -40 °C with low resistance, and the row
trim_span_cold_design (at least 16 mV) there. Run T1 (`signoff sim` of the trim
bench on the circuit of S11, doc/design_notes.rst) met it with 17.46 mV
(ss_cold_rlow). Run X3 (`signoff sim crossings/lepbridge.toml` with the seven
benches of `make crossings` at these two crossings, on the circuit of S11, cal
and comp over ten samples) met every row there: offset after calibration
0.171 mV, step gain 25.959 to 26.032 dB, chopped ripple 6.82 mV, headroom
120.0 mV, pm_local 63.3°, trim span 17.46 mV.

Five planted faults are caught in CI, each a patch in tests/faults that
signoff applies to a copy: a CMFB degeneration string wired in parallel in
lep_omir, drawn so in its schematic and its layout (fails pm_common_mode,
38.6° at ss_cold in S11), the DAC's reference drawn at twice its units (fails
trim_span, 9.67 mV at ss_hot_rlow in S11, and halves the model's fitted trim
step, run F1 in doc/datasheet.rst), a search that skips its last trial in
lep_cal (fails logic_bench, 54 failures in S11), the input followers drawn
without their isolated wells (fails LVS, signoff/lep_core.toml), and
lep_chop_out with each switch's n-well on one of its terminals (fails
range_design, 5.7 to 34.0% at the five corners in S11, against 0.005 to 0.097%
for the design).

signoff/pending holds what is not built or not met yet, and CI prints it:
the layouts of lep_chop_in, lep_chop_out and lep_nov, the model's chopped mode,
and the CI time, which is over its aim (below).

### CPU time

Run time of each bench, summed over its runs (one ngspice run per job; wall
seconds of each run from the times of its files, with eight jobs at once), in
S8 and in S10. Every bench holds the three extractions, with 368 (lep_core),
143 (lep_sf) and 164 (lep_omir) devices; from S10 on, lep_afe also holds the
three choppers, lep_nov and two more lep_ls, from their schematics.

| Bench | What it runs | Runs | s in S8 | s in S10 |
|---|---|---|---|---|
| ac | .ac of lep_afe through 2.5 kΩ arms into 20 pF, gain against common mode | 10 | 137 | 162 |
| stb | differential, common-mode and four follower loop gains | 10 | 208 | 251 |
| headroom | VDS - VDSAT of every signal-path device at rest and at ±0.5 V per side | 10 | 106 | 139 |
| range | .tf at zero input, then -50, 0 and +50 mV, choppers static | 5 | | 87 |
| noise | .noise by group, 0.1 Hz to 1 kHz, and the chopped-mode estimate (three .noise sweeps to 10 MHz) | 5 | 38 | 88 |
| trim | codes 0, 64 and 127 with the inputs on vcm | 5 | 82 | 110 |
| comp | comparator trip point by a 14-step binary search | 50 | 241 | 238 |
| cmrr | trim search by alter, then .ac at 50 Hz | 100 | 3,097 | 3,473 |
| cal | power-up and calibration of lepbridge with lep_cal in d_cosim; from S10 a chopped tail of 165 µs (389 to 554 µs) | 50 | 4,531 | 6,041 |
| drift | trim search at 27 °C, offsets at -40, 27 and 125 °C by operating points and by three 50 µs chopped transients | 4 | | 340 |
| typ | cal run followed by one period of 1 kHz, the supply current and 60 µs chopped | 1 | 145 | 155 |
| model | fit of lep_amp (.ac, DC sweep, .op at nine codes, .noise), two transistor transients, Icarus | 5 | 581 | 766 |
| logic | Yosys, then Icarus on the RTL and on the gates | 1 | 4 | 4 |
| flow | OpenROAD-flow-scripts on lep_cal, two cores | 1 | 99 | 97 |

The chopped tail was not entered in this table before it was built; the
estimate that it was planned on (design review Y5) was about 23 s for 100 µs
of transient a run, at S7's cal rate. It runs 165 µs, and its first runs
(`signoff sim` of the cal bench at tt on commit 38430c4, ten runs) took 192 s
a cal run against S8's average of 91 s, because ngspice lowers the time-step
tolerance trtol to 1 for the whole circuit when it holds XSPICE devices, and
each swap edge then took about 170 time points. The tail now resumes at the
default trtol of 7, while calibration keeps the tight step that the
comparator's decisions need, and a cal run takes 121 s on average (design
notes, Time steps of the chopped tail). In run S9 (commit 7410e95, the same
circuit and benches with the drift bench's earlier two-period windows at 50 ns)
the drift bench took 614 s and the cal bench 5,908 s.

S10 took 30 min 47 s of wall time for the whole `.ci/run` (212.5 CPU minutes:
12,581 s user and 171 s system), of which `signoff run signoff/lepbridge.toml`
spent 1,558 s on its rows and 174 s on its faults. Both are over the aim of 30
minutes and 180 CPU minutes on this machine (8 cores); signoff/pending carries
this as ci_time. The chopped tail in all fifty cal runs (about 40% of each
run, scaled from the time points of 19 µs of tail in one tt run) and
the cmrr bench's operating points, each about 1,700 Newton iterations of gmin
stepping (design review W5; design notes, Operating points that start from
zero), are the two largest parts. Every ngspice run has one thread (signoff's
start-up file sets num_threads=1).

S11 ran on a slower machine (8 cores of a 2.0 GHz Xeon), on which every bench
took 1.8 to 3.6 times its S10 time: the comparator bench and the flow, which
hold no lep_dac, 1.8 times, the cal bench 15,435 s and the cmrr bench
10,854 s. The trim DAC's change in S11 does not account for it: on that
machine `signoff sim` of the cal and cmrr benches at tt with two samples took
1,682 s of run time on commit c401a15 (56 reference units) and 1,684 s on
commit cd20634 (50 units), run side by side. The CI wall time of each landing
is recorded below, as measured in a fresh clone (8 cores).

| Landing | .ci/run wall time |
|---|---|
| d52eaba, `bash .ci/run` in a fresh clone with an empty HOME, before landing | 6 min 39 s |
| 2d9b193, `bash .ci/run` in a fresh clone beside ../shared with an empty HOME and CI=true, before landing (162 CPU minutes; figures equal to S6) | 23 min 19 s |
| e08e0c2, the same, before landing (196 CPU minutes; figures equal to S6) | 28 min 15 s |
| b39eb8e, `make test` in a fresh clone with an empty HOME (run S7, 250 CPU minutes) | 35 min 35 s |
| 262cbba, `bash .ci/run` in a fresh clone beside ../shared with an empty HOME and CI=true, before landing (229 CPU minutes; figures equal to S7) | 32 min 13 s |
| 3afb915, the same, before landing (204 CPU minutes; figures equal to S7) | 29 min 2 s |
| 0eea619, the same, run S8 (165 CPU minutes; three blocks extracted) | 24 min 52 s |
| 2bb22cf, the same, before landing (149 CPU minutes; figures equal to S8) | 22 min 26 s |
| babc9ce, the same, before landing (148 CPU minutes; figures equal to S8) | 22 min 19 s |
| 7410e95, the same, run S9 (223 CPU minutes; the chopped mode, drift bench of two periods) | 32 min 56 s |
| 5731d2c, the same, run S10 (212.5 CPU minutes) | 30 min 47 s |
| 1e624b0 (docs and pending list after S10), `time HOME=$(mktemp -d) CI=true bash .ci/run` in a fresh clone (226.4 CPU minutes: 13,404 s user, 178 s system; all four SIGNOFF PASS) | 32 min 35 s |
| cd20634, the same, run S11 (601.8 CPU minutes: 35,832 s user, 277 s system; the trim DAC at 50 reference units; a slower machine, above) | 87 min 36 s |

## Use

Two commands do all the set-up on a fresh machine and run the work:

    make typ      # the whole amplifier at typical: power-up, calibration, 1 kHz
    make test     # what .ci/run calls: builds, own tests, then signoff run

`make typ` builds the netlists and the RTL for d_cosim, then runs the typ bench
at tt. `make test` builds everything from source, runs the project's own tests
(`make unit` and `make logic`), then runs `signoff run` whole on each
configuration in signoff/. Other targets:

| Target | What it does |
|---|---|
| `make cal` | calibration at every corner over ten mismatch runs |
| `make model` | fits model/lep_amp.sv to lep_afe at every corner, runs it in Icarus against a transistor transient, and prints the table of fitted figures |
| `make logic` | the logic bench: lep_cal around the model on its RTL and on its synthesised netlist |
| `make sta` | lep_cal through the stock OpenROAD flow on sky130hd at the slow and fast corners, printing its slacks and violations |
| `make layout` | the three drawn blocks in Magic, then their DRC, LVS and extraction |
| `make crossings` | each block's short benches at the six crossings that the sign-off corners leave out, with row trim_span_cold_design at the two cold ones with low poly resistance (crossings/lepbridge.toml, never run by CI) |
| `make pictures RUN_NAME=S7` | schematic and layout pictures, then the curves and the datasheet's summary table from the whole run in build/signoff/lepbridge (needs rsvg-convert from Debian's librsvg2-bin and matplotlib from PyPI) |
| `make netlists`, `make rtl` | the schematic netlists, the d_cosim build of lep_cal |

The project needs `signoff`, the sign-off command installed on this machine, and
the kit and tools under PDK_ROOT: xschem, ngspice, Magic, netgen, KLayout,
Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in FLOW_HOME, and
Python 3 with NumPy.
signoff is not part of this repository. Its last line decides: only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that every check that failed stands on
signoff/pending.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | leaf cells, drawn by hand |
| layout/ | the Magic scripts that draw lep_core, lep_sf and lep_omir, and their painting helpers |
| spice/ | lep_afe and lepbridge, written by hand |
| rtl/ | lep_cal and its d_cosim wrapper |
| model/ | lep_amp, the real-number model of lep_afe |
| flow/ | the OpenROAD flow configuration and constraints of lep_cal |
| benches/ | one ngspice deck per bench, the command benches (stb, headroom, model, logic, flow), their testbenches and the noise grouping |
| mk/ | make rules of the logic, the model and the flow |
| tests/ | tests of the project's measurement code with their input files (tests/cases) and the planted faults (tests/faults) |
| signoff/ | the configurations (lepbridge.toml and one for each drawn block), the locked limits (an unchanged copy) and the pending list |
| crossings/ | the crossing corners, a configuration kept out of CI |
| doc/ | datasheet with its summary table, design review table, design notes, pictures and their scripts |