LEPBRIDGE datasheet
===================

LEPBRIDGE is a calibrated instrumentation amplifier for the bridge-sensor channel
of a pressure or strain transmitter on SKY130. It amplifies the differential
output of a resistive bridge by 20 (26.02 dB) from 10 Hz to 10 kHz, and a
start-up calibration trims its input offset below 0.5 mV. The amplifier runs
from a 4.5 to 5.5 V analog supply on the kit's 5 V devices and its calibration
logic from a 1.62 to 1.98 V supply, over -40 to 125 °C.

The table holds every row of the specification and the project's own rows with
the worst figure over the five corners (tt, ss_cold, ss_hot, ss_hot_rlow and
ff_hot), both ends of the bridge common-mode range and ten fixed-seed mismatch
samples where the row has them. Run S11 is `bash .ci/run` in a fresh clone of
commit cd20634, which runs `signoff run` on every configuration in signoff/;
all of them ended SIGNOFF PASS. Every row of the specification is taken with
chop low, the choppers static in phase A and their on-resistance in the path. "cm" is the shift of the bridge common mode
from VDDA/2. "lep_core, lep_sf, lep_omir extracted" means that the three drawn
blocks were simulated from their extractions (capacitance only) and every other
block from its schematic with estimated wire loads. The comparator bench contains lep_comp, lep_ls and
lep_bias alone. "no analog corner" marks the logic and flow rows, whose benches
run once: the logic bench at no analog corner, the flow at the kit's slow and
fast Liberty corners. In S11 every row is met. signoff/pending holds what is
not built yet (the layouts of lep_chop_in, lep_chop_out and lep_nov, and the
model's chopped mode) and the CI time, which is over its aim (README).

.. include:: summary_table.rst

Operation
---------

The bridge drives two PMOS source followers through series switches, and the
followers lift its common mode by one VGS. Each follower drives the input
V-to-I cell of lep_core, a gm-boosted flipped voltage follower that converts
the differential voltage across RS (10 kΩ) into a pair of currents. A second
cell of the same kind converts the output voltage across RF (200 kΩ). Both
cells copy their shunt currents six times into the summing nodes sump and sumn
with opposite sense. The diode loads and 1:4 output mirrors of lep_omir drive
the high-impedance outputs until the two copies balance, so the gain is RF/RS.
The common-mode loop senses the centre tap of RF and holds the outputs at
0.4 VDDA plus one VGS.

At power-up lep_cal waits for the release of rst_n, ties both follower gates to
vcm and trims the offset with a 7-bit successive-approximation search of the
current DAC at the summing nodes, using the comparator on the outputs. done
then rises, and the amplifier runs on the bridge with the code held until the
next reset.

With chop high after done, three choppers swap the signal path at 50 kHz
(Chopped mode, below): lep_chop_in at the input pins, a lep_chop_out between
the outputs and the feedback cell, and a lep_chop_out between lep_omir and the
output pins. The amplifier between them sees the same circuit in both phases,
and its offset and 1/f noise move to 50 kHz.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 66

   * - Pin
     - Direction
     - Domain
     - Use
   * - inp, inn
     - in
     - VDDA
     - bridge outputs
   * - outp, outn
     - out
     - VDDA
     - differential output, high impedance (current outputs)
   * - ibias
     - in
     - VDDA
     - 10 µA reference current into the pin
   * - clk
     - in
     - DVDD
     - 50 kHz calibration clock
   * - rst_n
     - in
     - DVDD
     - active low, its release starts the calibration
   * - done
     - out
     - DVDD
     - high once the trim code is set
   * - chop
     - in
     - DVDD
     - high for the chopped mode; the choppers run only while chop and done
       are high, and hold phase A otherwise
   * - chop_clk
     - in
     - DVDD
     - 500 kHz chopper clock; the choppers swap every five periods (50 kHz)
   * - vdda
     - supply
     -
     - analog supply
   * - dvdd
     - supply
     -
     - logic supply
   * - vss
     - supply
     -
     - ground, common to both supplies

Block diagram
-------------

.. figure:: block_diagram.png
   :width: 100%

   The analog blocks run on VDDA and lep_cal on DVDD. lep_afe joins the analog
   blocks and lepbridge adds lep_cal with its kit buffers.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Block
     - Contents
   * - lep_sf
     - PMOS source followers with their wells on their sources, cascoded
       degenerated current sources, series PMOS input switches and shunt
       switches to vcm
   * - lep_core
     - input and feedback flipped-voltage-follower cells with their NMOS
       followers in isolated p-wells, cascoded tails, RS and RF of 5 kΩ
       res_high_po units, RF centre tap
   * - lep_omir
     - cascoded diode loads, 1:4 output mirrors, common-mode amplifier and
       output current sources
   * - lep_bias
     - cascoded mirrors from ibias to every block, vcm divider switched by cal,
       vocm at 0.4 VDDA
   * - lep_dac
     - 7-bit binary NMOS current trim of 200 nA units, one extra unit on sumn
       during calibration
   * - lep_comp
     - preamplifier, latch with a hold latch, thick-oxide inverter on DVDD
   * - lep_ls
     - 1.8 V to 5 V level shifter (cal, strobe, chop_ph, chop_gd)
   * - lep_chop_in
     - input chopper, four PMOS switches of 100/0.5 µm with their n-wells on
       the pin side, 154 Ω at 2.0 V, ss, 125 °C and 4.5 V (sizing note in the
       schematic)
   * - lep_chop_out
     - output and feedback chopper, four PMOS switches of 10/0.5 µm with their
       n-wells on vdda, and a park switch from a to b; 1.5 kΩ at 2.3 V, ss,
       -40 °C and 4.5 V (sizing note in the schematic)
   * - lep_nov
     - 5 V two-phase generator, break before make on all three choppers, the
       park phase of the output chopper during the 2 µs guard
   * - lep_cal
     - successive-approximation calibration search, then the chopper phases
       from chop_clk, in SystemVerilog

Operating conditions
--------------------

Every row of the table above holds over these conditions, which are also those
of the benches.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Note
   * - VDDA
     - 4.5 to 5.5 V
     - 5.0 V at tt
   * - DVDD
     - 1.62 to 1.98 V
     - 1.8 V at tt
   * - Temperature
     - -40 to 125 °C
     - 27 °C at tt
   * - Bridge common mode
     - VDDA/2 ± 0.25 V
     -
   * - Bridge source impedance
     - 2.5 kΩ per arm
     - as simulated
   * - Load
     - 20 pF per output to VSS
     - no resistive load on the current outputs; the load capacitance
       compensates both loops, and the phase-margin rows hold at 20 pF per
       output; a much lighter load (5 pF per output) takes the common-mode
       loop's margin below 55°, so each output needs its 20 pF
   * - Differential output
     - up to ±1 V (±0.5 V per side)
     - row headroom_design
   * - ibias
     - 10 µA
     - through a real source impedance
   * - clk
     - 50 kHz
     - needed during calibration only

Calibration
-----------

While rst_n is low, cal is low and the trim code sits at mid-scale (64). At
the first rising edge of clk after rst_n rises, lep_cal raises cal. This opens
the series input switches, ties both follower gates to vcm, switches on the vcm
divider and the comparator's preamplifier, and sinks one extra DAC unit from
sumn to shift the comparison by half a step. The amplifier then has 1.5 clock
periods (30 µs) to settle before the first strobe. From then on every period
decides one bit, MSB first: the trial code is set at a rising edge, the
comparator is strobed at the falling edge, and its decision (dec) is registered
at the next rising edge together with the next trial code. At the ninth rising
edge the last bit is taken, cal falls and done rises. The code then holds until
the next reset. The offset limit of 0.5 mV holds at the temperature and supply
at which the calibration ran. The held code does not follow a later change, so
the offset moves with the drift (Offset drift, under Chopped mode below), and a
calibration at one end of the temperature range does not keep the offset within
0.5 mV at the other end. Pulse rst_n to calibrate again after a large change.

.. list-table::
   :header-rows: 1
   :widths: 28 22 50

   * - Clock edge
     - Time after the release of rst_n in the cal bench
     - Event
   * - first rising edge after the release
     - 10 µs
     - cal rises, trial code 64
   * - falling edge 1.5 periods later
     - 40 µs
     - first strobe, on bit 6
   * - third rising edge
     - 50 µs
     - bit 6 taken from dec, bit 5 set
   * - fourth to eighth rising edge
     - 70 to 150 µs
     - bits 5 to 1 taken, the next bit set
   * - ninth rising edge
     - 170 µs
     - bit 0 taken, cal falls, done rises

The first edge comes up to one period after the release, so done rises 160 to
180 µs after it, within the specification's 200 µs. The cal bench releases rst_n
at 70 µs, half a period from the clock edges, and done rises 170.03 to 170.04 µs
later at every corner in S11. From mid-scale the trim reaches at least 19.12 mV
at the input in its shorter direction over the five corners (ss_hot_rlow in
S11), against the specification's 16 mV, with exactly 10 µA into ibias. With
low poly resistance at -40 °C, which the corners leave out, it reaches
17.46 mV (ss, 4.5 V; run T1 of the design notes, row trim_span_cold_design of the crossings
configuration). The span scales with the current into ibias.

Chopped mode
------------

The chopped mode is an addition beyond the specification, which names it as
later work. While chop is low the three choppers hold phase A and the amplifier
is the continuous one that every row above signs off, with the choppers'
on-resistance in its path. Once done is high and chop is high, lep_cal divides
chop_clk (500 kHz) by ten: chop_ph swaps every five periods (f = 50 kHz), and
chop_gd is high for the first period (2 µs) after each swap. lep_nov turns each
edge of chop_ph into break-before-make phases for the three choppers:
lep_chop_in at the pins and lep_chop_out in the feedback path swap together,
and the output chopper, also a lep_chop_out, opens both of its pairs while
chop_gd is high and parks obp on obn, so the outputs hold on their load while
the V-to-I cells' copies settle to the swapped input. Within one period of chop
falling the choppers are back in phase A, and they hold phase A through reset
and calibration (logic bench).

The cal bench takes the chopped rows in its tail, after its continuous-mode
figures and on the trim that lep_cal found: chop rises at 390 µs, chop_clk
runs from 391 µs, and each figure is the mean over one whole chop period (20 µs)
from the first swap t1 on. The input is zero over [t1+10, t1+30] µs, a 2 mV
differential step over [t1+50, t1+70] µs, +50 mV over [t1+90, t1+110] µs and
-50 mV over [t1+130, t1+150] µs. The tail runs at ngspice's default time-step
tolerance (design notes). All rows are the project's own, over ten mismatch
samples at each of the five corners, in run S11:

.. list-table:: Chopped mode against continuous mode, ten samples a corner (noise and range_design: one run a corner; cm -0.25 V for range_design)
   :header-rows: 1

   * - Corner
     - chop_gain (dB)
     - continuous gain, function (dB)
     - chop_gain_match, at most (dB)
     - chop_offset, at most (µV)
     - continuous offset_trimmed, at most (mV)
     - chop_ripple, at most (mV pk-pk)
     - ripple over continuous residual
     - chop_input_current, at most (nA)
     - chopped noise at 10 Hz, estimate (nV/√Hz)
     - continuous noise_1k (nV/√Hz)
     - error at ±50 mV, choppers running (%)
     - range_design, choppers static (%)
   * - tt
     - 25.935 to 26.005
     - 25.958 to 26.028
     - 0.023
     - 0.081
     - 0.167
     - 6.67
     - 2.00
     - 6.37
     - 20.9
     - 28.4
     - 0.019
     - 0.005
   * - ss_cold
     - 25.939 to 26.009
     - 25.963 to 26.035
     - 0.026
     - 0.057
     - 0.145
     - 5.73
     - 1.99 to 2.02
     - 5.94
     - 18.3
     - 25.4
     - 0.094
     - 0.097
   * - ss_hot
     - 25.902 to 25.974
     - 25.931 to 26.002
     - 0.029
     - 0.072
     - 0.215
     - 8.57
     - 1.98 to 2.16
     - 6.22
     - 25.8
     - 35.4
     - 0.030
     - 0.027
   * - ss_hot_rlow
     - 25.908 to 25.976
     - 25.931 to 25.998
     - 0.024
     - 0.071
     - 0.139
     - 5.57
     - 2.00 to 2.71
     - 6.33
     - 24.7
     - 32.8
     - 0.124
     - 0.022
   * - ff_hot
     - 25.915 to 25.983
     - 25.936 to 26.005
     - 0.022
     - 0.084
     - 0.168
     - 6.74
     - 2.00 to 5.51
     - 7.16
     - 24.5
     - 32.6
     - 0.109
     - 0.046

Limits (the project's own): chop_gain 25.6 to 26.4 dB, chop_gain_match 0.1 dB,
chop_offset 20 µV, chop_ripple 10 mV, chop_input_current 50 nA, chopped noise
40 nV/√Hz at 10 Hz, range_design 1%; the error with the choppers running is
printed, not a row.

The chopped offset is the mean of the output over a whole period divided by
20; the offset left by calibration (up to 0.215 mV in continuous mode) is
moved to 50 kHz, where it is the ripple: a square wave of twice the residual at
the output, peak to peak, 1.98 to 2.71 times the continuous residual of the
same run. Where the residual is smallest (2 µV, ff_hot, sample 5) the other
terms of the ripple show: 0.17 mV, 5.5 times the residual. At ±50 mV the
chopped output is within 0.124% of the chopped small-signal gain times the
input (printed, not a row), against 0.097% with the choppers static
(range_design).

.. figure:: chop_ripple.png
   :width: 100%

   The chopped output at zero input after chop rises at 1260 µs, typ bench at
   tt, run S11: a square wave at 50 kHz of twice the calibrated residual, which
   holds for the 2 µs guard after each swap.

Offset drift. The drift bench finds the trim code at 27 °C by the same search as
the cmrr bench, holds it, and takes the offset at -40, 27 and 125 °C: by
operating points in continuous mode, and as the mean over one whole chop period
with the phases running. At tt over four samples in run S11 the continuous
offset moves by 0.60 to 1.60 µV/°C (printed, no row) and the chopped one by
0.00006 to 0.0002 µV/°C (row chop_drift_design, at most 0.1 µV/°C).

Noise. ngspice has no periodic noise analysis, so the chopped-mode noise is an
estimate from .noise of the circuit held in phase A, as the plan gives it: the
output chopper folds the output noise at each odd harmonic n·f (n = 1 to 199)
down to baseband with weight 8/(π²n²), and the sum is referred to the input by
the gain at 1 kHz. Below f this replaces the 1/f noise by the density near f and
its odd multiples. The noise bench prints the estimate at 10 Hz and 1 kHz
(chop_vn_10_nv, chop_vn_1k_nv), and the phase-A input density at 50 kHz beside
it (chop_floor_50k_nv). The estimate is 25.8 nV/√Hz at
worst (ss_hot) in run S11, against 40 nV/√Hz at 10 Hz (row
chop_noise_design); in continuous mode the density at 1 kHz is 35.4 nV/√Hz at ss_hot. The
estimate lies below the density at 50 kHz because the harmonics from n = 3 on
see the closed-loop roll-off above 100 kHz.

Not built yet, and on signoff/pending: the layouts of lep_chop_in, lep_chop_out
and lep_nov (so the swapped nodes carry no wire yet), and the model's chopped
mode (model/lep_amp.sv models the continuous amplifier).

Deviations from the plan: chop_clk is 500 kHz and lep_cal makes f = chop_clk/10
with a 2 µs guard, where the plan had lep_cal gate chop_clk straight into one
lep_ls; lep_cal's outputs chop_ph and chop_gd reach lep_nov through two lep_ls,
one each; f is 50 kHz, not the 100 kHz first planned (design notes).

Changes from the ECG original
-----------------------------

The design follows the current-balancing amplifier of *Low Noise Amplifier for
an Electro-Cardiogram Integrated Circuit Analog Front End* (Chapter 2), with its
gain of 20, its quarter-ratio output mirrors for a high second pole and its
source followers ahead of the V-to-I cells. We changed four things.

* The 5 V devices and their headroom. The bridge sits at half of a 4.5 to 5.5 V
  supply, so every analog block runs on g5v0d10v5 devices. The PMOS followers
  lift the bridge common mode by one VGS, which leaves room for the cascoded
  tails of the NMOS cells below them. Every signal-path device keeps
  at least 50 mV of VDS - VDSAT at rest and at ±0.5 V per output side (60.5 mV
  worst, ss_hot, in S11).
* gm boosting of the followers. The plain differential pairs of the original
  become flipped voltage followers, whose local loop divides their 1/gm so that
  the 2/gm term stays far below RS. The NMOS followers sit in isolated p-wells
  tied to their sources, so body effect neither scales the gain nor moves it
  with the common mode.
* A bridge band of 10 Hz to 10 kHz in place of 0.1 to 200 Hz. The closed-loop
  bandwidth (-3 dB from the gain at 1 kHz, ac bench) is 106.8 kHz (ss_hot) to
  145.3 kHz (ss_hot_rlow) over the corners and both common-mode ends in S11, so the
  gain holds to
  10 kHz. RS and RF are 10 kΩ and 200 kΩ of 5 kΩ units, which keeps their
  thermal noise inside the 40 nV/√Hz budget at 1 kHz.
* An offset trim. SKY130 mismatch leaves millivolts at the input (up to 3.95 mV
  over the samples of S11), so a 7-bit current DAC at the summing nodes and a
  comparator on the outputs trim it at start-up.

Curves
------

The curves are drawn by doc/curves.py from the bench files of S11: the ac bench
at the five corners and both common-mode ends, the noise bench at tt and ss_hot,
the typ bench at tt, and the trim codes and DC sweeps of the model bench at the
five corners.

.. figure:: gain_frequency.png
   :width: 100%

   Closed-loop gain through 2.5 kΩ arms into 20 pF at the five corners, run
   S11. The right panel shows the band with the limits of 25.6 and 26.4 dB.

.. figure:: noise_density.png
   :width: 100%

   Input-referred noise density from .noise at tt and at ss_hot, the corner
   with the most noise at 1 kHz, run S11. The bench stops at 1 kHz.

In S11 the largest noise groups at ss_hot are the follower current sources,
shunts and feedback tails (19.0 nV/√Hz), the input followers (18.5), RS (16.3)
and the PMOS followers (10.6), out of 35.4 nV/√Hz in all; the input chopper's
switches and lep_sf's series switches together give 4.1 nV/√Hz.

.. figure:: calibration.png
   :width: 100%

   Power-up and calibration of the whole circuit with lep_cal in d_cosim, run
   S11, typ bench, tt. The supplies ramp in 10 µs and rst_n rises at 70 µs.

The three blocks of the signal path are drawn by hand, each by a short Magic
script in layout/, and every bench simulates their extractions. lep_core is two
mirrored halves about the RS/RF array, each with its input cell above its
feedback cell: the copies of each cell sit in common centroid around their
shunt with dummies at the row ends, each NMOS follower sits in its own p-well
over deep n-well tied to its source, and RS with the tail tap is at the centre
of the array, with rfmid beside it and a dummy at each end. lep_sf holds the
PMOS followers in four n-wells ABBA, each tied to its own follower's source,
under their matched current sources. lep_omir interdigitates each side's diode
load and quarter mirror in one row under its cascodes. Each has zero DRC errors
in Magic and KLayout and matches its schematic (signoff/lep_core.toml,
lep_sf.toml and lep_omir.toml in S11, SIGNOFF PASS).

.. list-table::
   :header-rows: 1

   * - Block
     - Size (µm)
     - Area (µm²)
     - Extracted devices
     - Extracted capacitance (pF)
     - Own row in S11
   * - lep_core
     - 756.8 × 274.4
     - 207,666
     - 368
     - 22.49
     - core_gain 26.007 to 26.018 dB
   * - lep_sf
     - 176 × 153
     - 26,928
     - 143
     - 3.48
     - sf_gain -0.039 to -0.029 dB
   * - lep_omir
     - 324 × 222
     - 71,928
     - 164
     - 2.30
     - omir_ratio -12.041 dB

About half of lep_core's capacitance is well junction: the n-wells and deep
n-wells to the substrate (11.9 pF) and the isolated p-wells of the input
followers (2.5 pF at each follower source).

.. figure:: layout_lep_core.png
   :width: 100%

   lep_core as drawn by layout/lep_core.tcl.

.. figure:: layout_lep_sf.png
   :width: 60%

   lep_sf as drawn by layout/lep_sf.tcl.

.. figure:: layout_lep_omir.png
   :width: 80%

   lep_omir as drawn by layout/lep_omir.tcl.

Every leaf cell is an xschem schematic with the reason for each size beside the
device.

.. figure:: sch_lep_sf.png
   :width: 100%

   lep_sf, source followers and input switches.

.. figure:: sch_lep_core.png
   :width: 100%

   lep_core, input and feedback V-to-I cells with RS and RF.

.. figure:: sch_lep_omir.png
   :width: 100%

   lep_omir, diode loads, output mirrors and the common-mode loop.

.. figure:: sch_lep_bias.png
   :width: 100%

   lep_bias, bias distribution, vcm and vocm.

.. figure:: sch_lep_dac.png
   :width: 100%

   lep_dac, the 7-bit trim DAC.

.. figure:: sch_lep_comp.png
   :width: 100%

   lep_comp, the calibration comparator.

.. figure:: sch_lep_ls.png
   :width: 100%

   lep_ls, the 1.8 V to 5 V level shifter.

.. figure:: sch_lep_chop_in.png
   :width: 100%

   lep_chop_in, the input chopper.

.. figure:: sch_lep_chop_out.png
   :width: 100%

   lep_chop_out, the output and feedback chopper with its park switch.

.. figure:: sch_lep_nov.png
   :width: 100%

   lep_nov, the 5 V two-phase generator.

Model
-----

model/lep_amp.sv is a real-number model of lep_afe for records too long for
the transistors, such as long calibration sequences and linearity. Its output
is the differential output voltage. The model bench (benches/model.py) fits
every parameter to transistor runs of lep_afe at the corner under test, in the
same run, and then compares the model in Icarus with an independent transistor
transient of lep_afe at 1 kHz and 10 kHz (5 mV peak at the input).

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Parameter
     - What it carries
   * - GAIN
     - closed-loop gain at 10 Hz, from .ac
   * - POLE1_HZ, POLE2_HZ
     - two real poles fitted to the .ac response from 10 Hz to 300 kHz
   * - OFFSET_V
     - input offset at mid-scale with cal low, from .op
   * - TRIM_STEP_V
     - input offset change per trim code, from .op with cal high at codes 0
       and 127 (the bench also takes the codes between, every 16, for the
       curve below)
   * - CAL_SHIFT_V
     - offset shift of the extra DAC unit while cal is high
   * - CUBIC
     - cubic term of the DC transfer, from a DC sweep of ±25 mV per input arm
   * - NOISE_V_RTHZ
     - input noise density at 1 kHz from .noise, white in the model, with a
       fixed SEED

While cal is high the model takes zero in place of the bridge difference, as
the followers do on vcm. The fitted figures of S11 at each corner, with the
choppers static in phase A:

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - Gain (dB)
     - Poles (kHz)
     - Fit error (dB)
     - Trim step (µV)
     - Cubic (1/V²)
     - Gain error (dB)
     - SNDR (dB)
   * - tt
     - 25.983
     - 181.2, 260.9
     - 0.0150
     - -348.0
     - 0.020
     - 0.0039
     - 82.2
   * - ss_cold
     - 25.986
     - 138.4, 342.5
     - 0.0141
     - -381.0
     - 0.430
     - 0.0037
     - 71.1
   * - ss_hot
     - 25.961
     - 174.4
     - 0.0287
     - -417.7
     - 0.124
     - 0.0073
     - 78.2
   * - ss_hot_rlow
     - 25.962
     - 214.3
     - 0.0009
     - -313.6
     - 0.096
     - 0.0003
     - 79.4
   * - ff_hot
     - 25.963
     - 215.7
     - 0.0012
     - -319.0
     - -0.192
     - 0.0002
     - 76.4

At ss_hot, ss_hot_rlow and ff_hot the two poles of the fit land together, a
critically damped pair; at tt and ss_cold they are split. The fit error is the largest difference in magnitude
between the model and the .ac response from 10 Hz to 20 kHz. The gain error (row model_gain,
at most 0.1 dB) is the larger difference between the model and the
transistor transient at 1 kHz and 10 kHz. The SNDR (row model_sndr, a stretch
row, at least 70 dB) is that of the model at 2 Vpp differential output and
1 kHz over 100 periods, with noise in the band from 10 Hz to 10 kHz; at ss_cold
its third harmonic from the cubic term (about -71.4 dBc by the fitted cubic at
50 mV of input amplitude) leaves 1.1 dB of margin.

.. figure:: offset_code.png
   :width: 100%

   Input offset of lep_afe against the trim code with cal high, from the .op
   points of the model bench at the five corners, run S11.

.. figure:: dc_transfer.png
   :width: 100%

   DC transfer of lep_afe from the model bench's sweep, and its deviation from
   the best straight line, at the five corners, run S11.

A circuit fault moves a model figure. With the planted fault
dac_reference_double (the DAC's reference drawn at twice its units, so each
trim unit carries half its current) run F1 ran the model bench at tt
(`signoff sim signoff/lepbridge.toml model --corner tt` on a copy of commit
b39eb8e with the fault's patch): the fitted trim step fell from -310.7 µV to
-155.8 µV and the offset shift of the cal unit from 155.4 µV to 83.9 µV, while
the gain error stayed at 0.0007 dB, since the model is refitted to the faulty
circuit. In CI the fault fails trim_span (9.67 mV at ss_hot_rlow in S11).

Calibration logic
-----------------

lep_cal is simulated as its RTL in d_cosim (Icarus) inside the cal and typ
benches, with kit buffers between it and the analog blocks, so every
calibration figure above includes the logic.

The logic bench (benches/logic.py with benches/logic_tb.sv) runs lep_cal
around the model and a comparator latch in Icarus, once on the RTL and once on
the netlist that Yosys maps to sky130_fd_sc_hd (54 cells), simulated with the
kit's cell models. It has 72 channels: the offset at both ends of the trim
range with the smallest and largest step (260 and 440 µV, a little wider than
the 273 to 398 µV per code of the trim bench in run T1 and the 418 µV that the
model bench fitted at ss_hot), rst_n released at chosen and at
random phases of the clock, and random offsets, gains and poles from a fixed
seed, with the comparator offset of 0.834 mV of the comp bench. Each channel
checks the edge times of cal, strobe and done (done at most 200 µs after the
release), seven strobes, a trim code that holds while the comparator is
strobed and after done, and the residual offset against half a step plus the
comparator offset and the measured unsettled output, referred to the input. A reset test asserts rst_n
in the middle of a search and checks every output, and any output that is x or
z at any time counts as unknown. Each channel also runs the chopped mode:
chop is high from the start, and chop_clk at 500 kHz with a phase of its own
against clk. The bench checks that chop_ph and chop_gd stay low before done,
that chop_ph swaps every five chop_clk periods after done with chop_gd high
for the one period after each swap, and that phase A (chop_ph and chop_gd low)
comes within one chop period of chop falling and holds after it. In S11 the
two runs passed 7,554 (RTL) and 7,547 (gates, 72 cells) checks, 15,101 in all,
with no failure and no unknown output (rows logic_bench and logic_reset); the
largest residual used 0.974 of its bound. The planted fault lsb_trial_skipped,
which stops the search one bit early, gives 54 failures in S11.

`make sta` and the flow bench take lep_cal through the kit's stock OpenROAD
flow (OpenROAD-flow-scripts on sky130hd, flow/lep_cal) on a 70 × 70 µm die and
time it at the slow (ss, 100 °C, 1.60 V) and fast (ff, -40 °C, 1.95 V)
Liberty corners with a 5% derate, with the decision arriving 2 µs after the
falling clock edge and rst_n timed at a quarter period; chop_clk is a clock of
its own at 500 kHz. In S11 the worst setup slack is 197.789 ns (slow; 199.244 ns
fast) and the worst hold slack 0.2025 ns (fast; 0.6717 ns slow), with no
routing, DRC or antenna violation (rows flow_setup, flow_hold and
flow_violations).
