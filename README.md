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

The schematics are typed out by the scripts in xschem/gen (sch.py from the
device lists `*.dev`, dac_bias.py and ls.py), and tests/test_schematics.py checks
that the committed schematics are exactly their output. The netlists are built
from the schematics by `make netlists` with the kit's xschemrc and are not
committed.

## Results

Every figure below comes from run **S3**: `signoff run signoff/lepbridge.toml`
on commit be4b798, with every block simulated from its schematic netlist
(estimated wire loads, no extraction). Rows with samples hold over ten
fixed-seed mismatch runs at each corner. No figure comes from a model or an
extracted layout yet.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| gain_low, closed-loop gain 10 Hz to 10 kHz | ≥ 25.6 dB | 25.809 dB | ss_hot, cm -0.25 V | schematic |
| gain_high | ≤ 26.4 dB | 25.972 dB | tt, cm -0.25 V | schematic |
| offset_trimmed, after calibration | ≤ 0.5 mV | 0.178 mV | ff_hot, sample 9 | schematic |
| offset_untrimmed (reported only) | | 6.55 mV largest | | schematic |
| cal_time | ≤ 200 µs | 170.04 µs | ss_cold | schematic |
| startup | ≤ 40 µs | 1.98 µs | ss_cold | schematic |
| function, step gain after calibration | 25.6 to 26.4 dB | 25.726 to 26.121 dB | ss_hot (lowest) | schematic |
| cmrr at 50 Hz after calibration | ≥ 80 dB | 85.2 dB | ss_cold, cm +0.25 V | schematic |
| noise_1k | ≤ 40 nV/√Hz | 37.2 nV/√Hz | ss_hot | schematic, .noise |
| noise_integrated, 0.1 Hz to 1 kHz (stretch) | ≤ 2 µVrms | 1.89 µVrms | ss_hot | schematic, .noise estimate |
| pm_differential | ≥ 55° | 86.6° | ff_hot | schematic |
| pm_common_mode | ≥ 55° | 78.1° | ff_hot | schematic |
| pm_local, four follower loops | ≥ 55° | 67.7° | ff_hot | schematic |
| supply_current | ≤ 1.2 mA | 0.598 mA | tt | schematic |
| typical_run, 1 kHz gain | 25.6 to 26.4 dB | 25.97 dB | tt | schematic |
| comparator_offset | ≤ 5 mV | 0.768 mV | ss_hot | schematic |
| comparator_offset_design (the project's own bound) | ≤ 2 mV | 0.768 mV | ss_hot | schematic |
| trim_span | ≥ 16 mV | 18.2 mV | ff_hot | schematic |
| model_gain, model_sndr | | not measured | | the model is not built |
| logic_bench, logic_reset | | not measured | | the logic command bench is not built |
| flow_setup, flow_hold, flow_violations | | not measured | | the flow is not built |

The noise bench prints each budget group beside the total. At ss_hot in S3 the
largest groups are the follower sources, shunts and feedback tails
(19.4 nV/√Hz), the input followers (18.5), RS (16.2), the PMOS followers (13.5)
and the output mirrors with the CMFB sources (9.9).

Every row not met and every part not built yet stands in signoff/pending with
its reason. The model, the logic command bench, the flow, the drawn lep_core
and the four planted faults are not built yet.

### CPU time at tt

One run of each bench at tt, from `signoff sim signoff/lepbridge.toml BENCH
--corner tt` on commit 5f7558b, the design one step before S3 (user CPU seconds including signoff's own work,
one thread per ngspice run; comp, cmrr and cal without mismatch).

| Bench | What it runs | CPU s |
|---|---|---|
| ac | .ac of lep_afe through 2.5 kΩ arms into 20 pF, gain against common mode | 15.0 for its two runs (cm_shift -0.25 and +0.25) |
| stb | differential, common-mode and four follower loop gains | 22.6 for its two runs |
| noise | .noise by group, 0.1 Hz to 1 kHz | 4.7 |
| trim | codes 0, 64 and 127 with the inputs on vcm | 8.3 |
| comp | comparator trip point by a 14-step binary search | 6.3 |
| cmrr | trim search by alterparam, then .ac at 50 Hz | 13.9 |
| cal | power-up and calibration of lepbridge with lep_cal in d_cosim | 37.4 |
| typ | cal run followed by one period of 1 kHz and the supply current | 63.9 |

S3 took 6 min 32 s of wall time on 8 cores (49 CPU minutes). The CI wall time of
each landing is recorded below, as measured in a fresh clone on this machine (8 cores).

| Landing | .ci/run wall time |
|---|---|
| d52eaba, `bash .ci/run` in a fresh clone with an empty HOME, before landing | 6 min 39 s |

## Use

Two commands do all the set-up on a fresh machine and run the work:

    make typ      # the whole amplifier at typical: power-up, calibration, 1 kHz
    make test     # what .ci/run calls: builds, own tests, then signoff run

`make typ` builds the netlists and the RTL for d_cosim, then runs the typ bench
at tt. `make test` builds everything from source, runs the project's own tests
(`make unit` and `make logic`), then runs `signoff run` whole on each
configuration in signoff/. Other targets are `make cal` (calibration at every
corner over ten mismatch runs), `make netlists`, `make rtl` and `make logic`.
`make layout`, `make model` and `make sta` are not built yet and fail with a
note.

The project needs `signoff`, the sign-off command installed on this machine, and
the kit and tools under PDK_ROOT: xschem, ngspice, Icarus Verilog and Python 3.
signoff is not part of this repository. Its last line decides: only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that every check that failed stands on
signoff/pending.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | leaf cells, and the typing scripts in xschem/gen |
| spice/ | lep_afe and lepbridge, written by hand |
| rtl/ | lep_cal and its d_cosim wrapper |
| benches/ | one ngspice deck per bench, the stb command bench and the noise grouping |
| tests/ | tests of the project's measurement code, schematic checks and the logic testbench |
| signoff/ | the configuration, the locked limits (an unchanged copy) and the pending list |
| doc/ | design review table, design notes and datasheet |
