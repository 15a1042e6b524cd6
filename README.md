# LEPBRIDGE

LEPBRIDGE is a calibrated instrumentation amplifier for the bridge-sensor channel
of an industrial pressure and strain transmitter, on SKY130. It amplifies the
differential output of a resistive bridge by 20 (26.02 dB) from 10 Hz to 10 kHz,
and a start-up calibration trims its input offset below 0.5 mV. The analog part
runs from a 4.5 to 5.5 V supply (VDDA) on the kit's 5 V devices, the
calibration logic from a 1.62 to 1.98 V supply (DVDD), over -40 to 125 °C.

The amplifier is the current-balancing instrumentation amplifier of the ECG
report (*Low Noise Amplifier for an Electro-Cardiogram Integrated Circuit Analog
Front End*, Chapter 2) moved to the 5 V devices. Each V-to-I pair is a
gm-boosted flipped-voltage-follower cell whose NMOS followers sit in isolated
p-wells tied to their sources. The gain is set by RS of 10 kΩ and RF of 200 kΩ,
built from 5 kΩ res_high_po units.

## Block diagram

```
          lep_sf              lep_core                     lep_omir
 inp --[switch]--+ PMOS   +-> input V-to-I across RS --+   diode loads --> 1:4 mirrors --> outp, outn
 inn --[switch]--+ followers                           |-> sump, sumn                     (20 pF each)
 vcm --[shunt during cal]                               |   CMFB amplifier <-- RF centre tap
                          +-- feedback V-to-I across RF <---------------------------------+
                                                        ^ trim current
 ibias --> lep_bias --> every block                 lep_dac <-- trim[6:0]
 clk, rst_n --> lep_cal (SystemVerilog, d_cosim) -- cal, strobe --> lep_ls --> switches, lep_comp <-- outp, outn
                    ^                                                               |
                    +----------------- dec (thick-oxide inverter on DVDD) ----------+
```

| Block | File | Contents |
|---|---|---|
| lep_sf | xschem/lep_sf.sch | PMOS source followers with their wells on their sources, cascoded degenerated sources, series PMOS input switches and shunt switches to vcm |
| lep_core | xschem/lep_core.sch | input and feedback flipped-voltage-follower cells, cascoded tails, RS and RF of 5 kΩ units, RF centre tap |
| lep_omir | xschem/lep_omir.sch | wide-swing cascoded diode loads, 1:4 output mirrors, CMFB amplifier and pull-ups |
| lep_bias | xschem/lep_bias.sch | cascoded mirrors from the 10 µA bench current to every block, vcm divider switched by cal, vocm at 0.4 VDDA |
| lep_dac | xschem/lep_dac.sch | 7-bit binary NMOS current trim DAC of 179 nA units, one extra unit on sumn during calibration |
| lep_comp | xschem/lep_comp.sch | preamplifier, latch with a hold latch, thick-oxide inverter on DVDD |
| lep_ls | xschem/lep_ls.sch | 1.8 V to 5 V level shifter |
| lep_afe | spice/lep_afe.spice | the analog blocks joined by hand |
| lepbridge | spice/lepbridge.spice | lep_afe with the calibration logic in d_cosim and its kit buffers |
| lep_cal | rtl/lep_cal.sv | successive-approximation calibration search |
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

Every figure below comes from run **S8**: `bash .ci/run` in a fresh clone of
commit 0eea619 beside ../shared, with an empty HOME and CI=true, which ran
`signoff run` on each of the four configurations. In signoff/lepbridge.toml the
three drawn blocks (lep_core, lep_sf and lep_omir) are their extractions
(capacitance only) and every other block its schematic netlist with estimated
wire loads. All four configurations ended SIGNOFF PASS. Rows with samples hold
over ten fixed-seed mismatch runs at each of the five corners (tt, ss_cold,
ss_hot, ss_hot_rlow, ff_hot), and rows with a common-mode shift at both ends of
the bridge range. Only model_gain and model_sndr come from the model, which the
model bench fits to the transistors at each corner in the same run.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| gain_low, closed-loop gain 10 Hz to 10 kHz | ≥ 25.6 dB | 25.916 dB | ss_hot, cm -0.25 V | drawn blocks extracted |
| gain_high | ≤ 26.4 dB | 25.988 dB | ss_cold, cm -0.25 V | drawn blocks extracted |
| offset_trimmed, after calibration | ≤ 0.5 mV | 0.188 mV | ss_hot, sample 3 | drawn blocks extracted |
| offset_untrimmed (reported only) | | 3.41 mV largest | ss_hot, sample 9 | drawn blocks extracted |
| cal_time | ≤ 200 µs | 170.04 µs | ss_cold | drawn blocks extracted |
| startup | ≤ 40 µs | 0.53 µs | ss_cold | drawn blocks extracted |
| function, step gain after calibration | 25.6 to 26.4 dB | 25.943 to 26.002 dB | ss_hot (lowest), ss_cold (highest) | drawn blocks extracted |
| cmrr at 50 Hz after calibration | ≥ 80 dB | 93.7 dB | ss_cold, cm +0.25 V | drawn blocks extracted |
| noise_1k | ≤ 40 nV/√Hz | 35.3 nV/√Hz | ss_hot | drawn blocks extracted, .noise |
| noise_integrated, 0.1 Hz to 1 kHz (stretch) | ≤ 2 µVrms | 1.66 µVrms | ss_hot | drawn blocks extracted, .noise estimate |
| pm_differential | ≥ 55° | 79.8° | ss_hot_rlow | drawn blocks extracted |
| pm_common_mode | ≥ 55° | 79.2° | tt | drawn blocks extracted |
| pm_local, four follower loops | ≥ 55° | 71.4° | ff_hot | drawn blocks extracted |
| supply_current | ≤ 1.2 mA | 0.61 mA | tt | drawn blocks extracted |
| typical_run, 1 kHz gain | 25.6 to 26.4 dB | 25.98 dB | tt | drawn blocks extracted |
| comparator_offset | ≤ 5 mV | 0.834 mV | ss_hot_rlow | schematic |
| trim_span | ≥ 16 mV | 17.63 mV | ss_hot_rlow | drawn blocks extracted |
| model_gain, model against a transistor transient at 1 and 10 kHz | ≤ 0.1 dB | 0.0042 dB | ss_hot_rlow | model fitted to the extracted blocks |
| model_sndr, 2 Vpp at 1 kHz (stretch) | ≥ 70 dB | 71.8 dB | ss_cold | model fitted to the extracted blocks |
| logic_bench, failures of the logic bench | 0 | 0 of 7204 checks | no analog corner | RTL and gate level |
| logic_reset, unknown outputs | 0 | 0 | no analog corner | RTL and gate level |
| flow_setup, 5% derate | ≥ 0 ns | 197.72 ns | slow Liberty corner | OpenROAD |
| flow_hold, 5% derate | ≥ 0 ns | 0.286 ns | fast Liberty corner | OpenROAD |
| flow_violations | 0 | 0 | | OpenROAD |
| comparator_offset_design (the project's own bound) | ≤ 2 mV | 0.834 mV | ss_hot_rlow | schematic |
| headroom_design, least VDS - VDSAT (the project's own bound) | ≥ 50 mV | 65.7 mV | ss_cold (CMFB tail) | drawn blocks extracted |
| loop_gain_design, differential loop gain (the project's own bound) | ≥ 43 dB | 58.5 dB | ss_hot | drawn blocks extracted |
| dec_excursion_design, dec beyond vss or dvdd (the project's own bound) | ≤ 100 mV | 39.0 mV | ff_hot, sample 2 | drawn blocks extracted |

"Drawn blocks extracted" means that lep_core, lep_sf and lep_omir are their
extractions and the other blocks are schematics; signoff's own table calls such
a mixed run "on the schematic", because not every block is drawn. The
comparator bench simulates lep_comp, lep_ls and lep_bias alone. The noise bench
prints each budget group beside the total; at ss_hot in S8 the largest are the
follower sources, shunts and feedback tails (19.0 nV/√Hz), the input followers
(18.5), RS (16.3) and the PMOS followers (10.6). doc/datasheet.rst gives the model's fitted figures at every
corner, the logic bench's cases and the flow's corners; doc/summary_table.rst
is the table of S8 as doc/summary_table.py writes it from the run's report.

Each drawn block has a configuration of its own that signs it off alone: zero
DRC errors in Magic and KLayout, an LVS match, extraction and one row on the
block. All three ended SIGNOFF PASS in S8.

| Configuration | Row | Figure in S8 (tt, ss_hot, ff_cold) | Area | Extracted C | Extracted devices |
|---|---|---|---|---|---|
| signoff/lep_core.toml | core_gain, input over feedback transconductance, 25.6 to 26.4 dB; core_area ≤ 250,000 µm² | 26.017, 26.007, 26.018 dB; 207,666 µm² | 756.8 × 274.4 µm | 23.68 pF | 368 |
| signoff/lep_sf.toml | sf_gain, follower pair from inp/inn to sfp/sfn, -0.06 to 0 dB | -0.031, -0.039, -0.029 dB | 176 × 153 µm | 3.48 pF | 143 |
| signoff/lep_omir.toml | omir_ratio, differential output over summing-node current, -12.44 to -11.64 dB | -12.041 dB at all three | 324 × 222 µm | 2.30 pF | 164 |

The four crossings that the sign-off corners leave out (ff at 4.5 V and
125 °C, ff at 5.5 V and -40 °C with high resistance, sf at 4.5 V and 125 °C, fs
at 4.5 V and -40 °C) were run outside CI as run X1 (`make crossings` on the
circuit of commit 67477ca) and again as run X2 on the circuit of S8, with all
three drawn blocks extracted: every row was met in both, the closest in X2
being noise at 34.0 nV/√Hz (sf_hot) and the trim span at 17.78 mV (ff at
4.5 V). The figures are in doc/design_review.rst, case N4.

Four planted faults are caught in CI, each a patch in tests/faults that
signoff applies to a copy: a CMFB degeneration string wired in parallel in
lep_omir, drawn so in its schematic and its layout (fails pm_common_mode,
38.9° at ss_cold in S8), the DAC's reference drawn at twice its units (fails
trim_span, 8.90 mV at ss_hot_rlow in S8, and halves the model's fitted trim
step, run F1 in doc/datasheet.rst), a search that skips its last trial in
lep_cal (fails logic_bench, 54 failures in S8), and the input followers drawn
without their isolated wells (fails LVS, signoff/lep_core.toml).
signoff/pending is empty: every row of the specification is built and met in
S8.

### CPU time

Run time of each bench in S8, summed over its runs (one ngspice run per job;
wall seconds of each run from the times of its files, with eight jobs at once).
Every bench holds the three extractions, with 368 (lep_core), 143 (lep_sf) and
164 (lep_omir) devices, against 674 for lep_core alone in S7.

| Bench | What it runs | Runs | s in S7 | s in S8 |
|---|---|---|---|---|
| ac | .ac of lep_afe through 2.5 kΩ arms into 20 pF, gain against common mode | 10 | 225 | 137 |
| stb | differential, common-mode and four follower loop gains | 10 | 279 | 208 |
| headroom | VDS - VDSAT of every signal-path device at rest and at ±0.5 V per side | 10 | 145 | 106 |
| noise | .noise by group, 0.1 Hz to 1 kHz | 5 | 43 | 38 |
| trim | codes 0, 64 and 127 with the inputs on vcm | 5 | 97 | 82 |
| comp | comparator trip point by a 14-step binary search | 50 | 265 | 241 |
| cmrr | trim search by alterparam, then .ac at 50 Hz | 100 | 4,546 | 3,097 |
| cal | power-up and calibration of lepbridge with lep_cal in d_cosim | 50 | 7,898 | 4,531 |
| typ | cal run followed by one period of 1 kHz and the supply current | 1 | 212 | 145 |
| model | fit of lep_amp (.ac, DC sweep, .op at nine codes, .noise), two transistor transients, Icarus | 5 | 709 | 581 |
| logic | Yosys, then Icarus on the RTL and on the gates | 1 | 5 | 4 |
| flow | OpenROAD-flow-scripts on lep_cal, two cores | 1 | 110 | 99 |

S8 took 24 min 52 s of wall time for the whole `.ci/run` (165 CPU minutes:
9,756 s user and 146 s system), of which `signoff run signoff/lepbridge.toml`
spent 1,224 s on its rows and 146 s on its faults. The cal bench now saves only
the nodes that it measures, and a cal run took 91 s on average with eight jobs
at once (158 s in S7). Each cal run still writes its 1.4 MB waveform file,
which the datasheet's calibration plot reads from one of them. Every ngspice run
has one thread (signoff's start-up file sets num_threads=1). The CI wall time of
each landing is recorded below, as measured in a fresh clone on this machine (8
cores).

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
| `make crossings` | each block's short benches at the four crossings that the sign-off corners leave out (crossings/lepbridge.toml, never run by CI) |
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