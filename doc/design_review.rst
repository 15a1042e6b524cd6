Design review
=============

The plan was reviewed before design work by reading it against the
specification, in three passes (ordinary operation, limits and mode changes, the
budgets), and a second time by reading the plan and the specification again.
Nothing was simulated in either review. The first whole circuit was then
reviewed from its netlists, waveforms and extra runs at corners outside the
sign-off set (V1 to V6), and the next two steps of the plan were read against
the limits and the landed runs by arithmetic (N1 to N4). The table keeps every
fault that was shown with a concrete case, what was done about it, and the run
that covers it. Figures quoted here name their run. S6 is `signoff run
signoff/lepbridge.toml` on commit 67477ca with lep_core extracted from its
layout and every other block from its schematic; X1 is the crossing run of the
same design (`make crossings`). S7 is the same whole run on commit b39eb8e, with
the same circuit and the model, logic and flow benches added; its figures of the
earlier rows equal those of S6 at the precision printed (gain_low 25.914 dB,
offset_trimmed 0.164 mV and noise_1k 35.31 nV/rtHz in both, for example). F1 is
the model bench at tt on a copy of b39eb8e with the planted fault
dac_reference_double applied (`signoff sim signoff/lepbridge.toml model --corner
tt`). The signed-off circuit was then reviewed again from a fresh clone, its
layout script, extraction and calibration waveforms (W1 to W5). S8 is `bash
.ci/run` in a fresh clone of commit 0eea619, which runs every configuration in
signoff/, with lep_core redrawn by hand and lep_sf and lep_omir drawn, all three
extracted in every bench. The plan's chopped mode and hand layout were then
reviewed by arithmetic (X1 to X5), and the chopped mode again against its
first measurements (Y1 to Y5). S10 is `bash .ci/run` in a fresh clone of commit
5731d2c with the chopped mode built: the three choppers and lep_nov from their
schematics, the chopped rows in the cal bench's tail, and lep_core, lep_sf and
lep_omir extracted; S11 is the same on commit cd20634, with the trim DAC's
reference at 50 units (Z1). Every case below has its run in place. signoff/pending
holds the layouts of lep_chop_in, lep_chop_out and lep_nov, the model's chopped
mode and the CI time, which is over its aim in S10 (X5, Y5).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One DAC unit moved between the summing nodes is worth u·RS/N at the
       input, half of the first estimate, so u = N·12.6 nA spans only ±7.2 mV at
       ff_hot.
     - blocks trim_span
     - u = N·33 nA. lep_dac derives u = 10 µA / 50 = 200 nA from its own 10 µA
       reference. The half-step shift during calibration is one whole unit sunk
       from sumn.
     - The trim bench (codes 0, 64 and 127 with the inputs on vcm) at every
       corner, row trim_span. The cal bench, row offset_trimmed.
   * - R2
     - Tail, follower-source and shunt noise moves its side's shunt current one
       for one and refers through RS/2, not RS/N. With plain 20 µm long devices
       the total comes to about 51 nV/rtHz at ss_hot.
     - blocks noise_1k
     - Every signal-carrying source and mirror is degenerated with res_high_po,
       the input tail sits at the tap between the two RS units so its noise is
       common mode, and the input followers are 5,000 µm² each.
     - The noise bench at every corner, which prints each budget group beside
       the total (benches/noise_groups.py), row noise_1k: 37.2 nV/rtHz at
       ss_hot in run S3.
   * - R3
     - With bodies at VSS the NMOS followers follow with slope 1/(1+η), which
       scales the gain by (1+η_fb)/(1+η_in) and moves it with the common mode.
       At tt, cm +0.25 V and output common mode 2.8 V the gain is 26.44 dB.
     - risks gain_high, noise_1k, cmrr
     - Each NMOS follower of lep_core sits in its own isolated p-well over deep
       n-well with its body tied to its source. The p-well to deep n-well
       capacitance is carried as an estimated capacitor at each follower source.
     - The ac bench prints the gain at 1 kHz at cm_shift -0.25, 0 and +0.25
       besides the rows gain_low and gain_high at both ends (in run S3 the
       gain at tt moves by 0.002 dB over the range), the cmrr bench at both
       ends, and pm_local in the stb bench.
   * - R4
     - The comparator row allows 5 mV at the output (0.25 mV at the input),
       which with the other offset terms at ss_hot gives 0.61 mV.
     - risks offset_trimmed
     - Design target 1.5 mV worst of ten. The project holds comp.offset_mv to
       2 mV at every corner over ten samples in a row of its own
       (comparator_offset_design).
     - The comp bench (trip point by binary search), rows comparator_offset and
       comparator_offset_design. The cal bench, row offset_trimmed.
   * - R5
     - Crossover runs from 99 to 132 kHz, and three non-dominant poles at three
       times crossover leave only 41° of margin.
     - risks pm_differential
     - A phase budget at ff_hot with every main non-dominant pole at ten times
       crossover or more, and degeneration in place of length at the diode
       nodes.
     - The stb bench, which breaks both loops at the feedback follower gates
       and the four follower loops at their shunt cascode drains, and prints the
       crossover frequency beside each margin, rows pm_differential,
       pm_common_mode and pm_local at both common-mode ends.
   * - R6
     - vcm is VDDA/2, so a common-mode error flips sign between the two ends of
       the bridge range, and an offset taken at one end reads low.
     - minor
     - The cal bench takes the offset at VDDA/2 + 0.25 V and at VDDA/2 - 0.25 V
       in one run and prints the worse.
     - The cal bench, row offset_trimmed.
   * - R7
     - The CI budget left out typ, the model's transistor runs, the flow, the
       drawn core and the planted faults.
     - minor
     - Every run is listed in the budget. The faults are aimed at single rows:
       the DAC fault runs only trim_span, the logic fault only the logic
       bench, the CMFB fault only pm_common_mode.
     - The CI wall time of each landing is recorded in the README, with each
       bench's time in S7. `make test` took 35 min 35 s in S7 (250 CPU
       minutes, faults 171 s), above the specification's aim of 30 minutes.
       The cal and cmrr benches on the extracted core take 85% of the bench
       time in S7 (12,444 of 14,534 s summed over runs), more than the
       review's budget foresaw. `.ci/run` on commit 262cbba in a fresh clone
       took 32 min 13 s (229 CPU minutes), and on commit 3afb915 29 min 2 s
       (204 CPU minutes) with the same benches, so the whole run sits at the
       aim, a few minutes either side. Nothing was cut to meet the aim.
   * - C1
     - rst_n is asynchronous and may rise inside the flops' recovery window at a
       rising clock edge. If the sequence state advanced while cal stayed low,
       the search would run on the live bridge signal.
     - blocks offset_trimmed in the field
     - cal is the only flop that can change on the first edge after release,
       and every other flop holds while cal is low, so a marginal release only
       delays the whole sequence by one edge (done still at most 180 µs after
       release). No synchroniser is added.
     - The logic bench (row logic_bench, also make logic), on the RTL and on
       the synthesised netlist: a release 1 ps before an edge with cal rising
       there, one with the cal flop held through that edge while the other
       flops leave reset, and one at the edge itself, each giving the right
       code. The cal bench releases rst_n between edges. In S7 the bench had
       no failure in 7204 checks.
   * - V1
     - Slow transistors at 4.5 V and 125 °C with low poly resistance and
       capacitance were never run. The step gain after calibration there was
       25.638 dB in the worst of ten samples.
     - risks function, gain_low
     - The locked corners gained ss_hot_rlow, which every row that names its
       corners, make cal and the project's rows now run. The fixes of V2 and V3
       gave it margin.
     - Every row at ss_hot_rlow. In S6: gain_low 25.93 dB, step gain 25.917 to
       25.981 dB over ten samples, loop gain 60.9 dB, headroom 97 mV.
   * - V2
     - Diode loads, quarter mirrors, pull-ups and CMFB tails of lep_omir and the
       PMOS follower sources of lep_sf out of saturation (down to -265 mV at
       ss_hot_rlow), and the differential loop gain falling from 54.7 to
       33.6 dB. Cascode gates came from fixed poly drops and the mirrors ran at
       0.6 V of overdrive.
     - risks gain_low, function, cmrr
     - Cascode gates of lep_omir from low W/L diodes stacked on a resistor of
       the same drop as the devices they bias, so they track VGS and overdrive.
       Diode loads, mirrors and pull-ups at about 0.2 V of overdrive, follower
       sources and their references at four times the W/L, 0.4 V between the
       PMOS source reference and its cascode gate. Degeneration kept where it
       sets the noise.
     - The headroom bench at every corner, both common-mode ends, at rest and
       at 0.5 V each way per output side, with the project's rows
       headroom_design (at least 50 mV) and loop_gain_design (at least 43 dB).
       In S6 the least margin is 65.6 mV (ss_cold, CMFB tail MAT2) and the
       least loop gain 58.5 dB (ss_hot).
   * - V3
     - The step gain after calibration spread with a standard deviation of
       0.08 to 0.10 dB over ten samples, three times the budget.
     - risks function
     - Ten-sample ac runs with the mismatch of one group at a time found RS and
       RF (0.029 dB), the feedback-cell shunt-to-copy ratio (0.026 dB) and the
       input-cell ratio (0.019 dB), all from narrow degeneration poly. RS, RF
       and the input-cell degeneration are now 2.85 µm wide units and the
       feedback-cell degeneration 1.41 µm wide, with four times the area for
       the feedback shunts and copies (design notes, "Gain spread from narrow
       poly").
     - Row function at every corner over ten samples. In S6 the standard
       deviation of the step gain is 0.022 to 0.023 dB at each corner, and the
       worst samples are 25.917 and 26.011 dB, 0.32 and 0.39 dB inside the
       limits.
   * - V4
     - Every schematic was a generator's output with a label on every pin and
       no wire.
     - style
     - All seven leaf cells drawn by hand in xschem with wires, supplies at the
       top and ground at the bottom, unit strings as instance arrays, and the
       reason for each size beside the device. The typing scripts and their
       test are gone.
     - The redrawn netlists matched those of commit 9873ef6 in device counts
       with every parameter and in netgen's comparison (design notes,
       "Redrawn schematics"). doc/schematics.sh exports the pictures
       (doc/sch_*.png).
   * - V5
     - Noise at 1 kHz was 37.2 nV/rtHz at ss_hot, a margin of 7%, with half
       the supply budget unused.
     - margin
     - PMOS followers of twice the area for their flicker noise, input switches
       of half the resistance, output mirror and diode devices with four to
       eight times the area. Raising the input follower current to 30 µA gained
       0.1 nV/rtHz, because the extra current units add noise of their own, and
       was dropped (design notes). The aim of 34 nV/rtHz was not reached.
     - Row noise_1k with the group table at every corner. In S6: 35.31 nV/rtHz
       at ss_hot, 12% inside the limit, with RS at the specification's
       10 kOhm. Groups at ss_hot in nV/rtHz: follower sources, shunts and tails
       19.0, input followers 18.5, RS 16.3, PMOS followers 10.7, output mirrors
       and CMFB 8.2, other 5.6, copies 5.2, RF 3.7, input switches 3.5, diode
       loads 2.5, DAC 1.6. Supply current 0.61 mA at tt.
   * - V6
     - lep_sf had a port (cal_hv_b) that nothing used. The comparator's output
       on DVDD swung from -0.29 V to 1.99 V at its decisions. vcm floats while
       cal is low.
     - minor
     - The port is removed. The swing beyond the rails comes from the
       gate-drain capacitance of the thick-oxide output inverter (MO1 4/0.5,
       MO2 1/0.5), whose gate q_b moves by 5 V in a few nanoseconds, into the
       few femtofarads at dec. The drain junctions clamp it near -0.3 V and
       the kit buffer after it restores the level, so it is left as it is. This
       path was found by reading the netlist, not by a separate run. vcm
       floating with cal low is as planned (its shunt switches are off).
     - The netlists of this landing, and the cal bench through the kit buffer
       (row offset_trimmed, 0.164 mV worst in S6).
   * - N1
     - Once lep_core is extracted its devices are renumbered, so a bench that
       names core devices fails or loses its groups.
     - blocks pm_differential, pm_common_mode, pm_local
     - The stb bench finds the followers by their gates (sfp, sfn, outp, outn)
       and their sources by their wells, and breaks every piece of PMOS on
       ibp_core with a diffusion on a follower source, in either drain-source
       order. The noise grouping classifies core devices by the same nets, and
       the headroom bench takes every MOS of a block by its model.
     - `signoff extract` and `signoff sim signoff/lepbridge.toml stb --corner
       tt` on the extracted core (pm_local 73.95°), then every row of S6 on the
       extracted core. Unit tests give renumbered and swapped netlists.
   * - N2
     - A model refitted in the run to a faulty circuit agrees with its own
       fit, so a comparison with the fit's .ac shows nothing and a planted
       circuit fault cannot be caught through model_gain.
     - blocks model_gain's fault
     - The model bench fits lep_amp at its corner in the run and compares it
       with an independent transistor transient of lep_afe at 1 kHz and
       10 kHz. The circuit fault that moves a model figure,
       dac_reference_double (the DAC's reference at twice its units), is
       declared against trim_span, the transistor row that it fails.
     - model_gain at every corner in S7 (0.0049 dB worst, ss_cold). The fault
       fails trim_span in S7 (8.90 mV at ss_hot_rlow against 16 mV). In F1
       the fitted trim step falls from -310.7 µV (S7, tt) to -155.8 µV, while
       model_gain stays met at 0.0007 dB, as the case foresaw.
   * - N3
     - The feedback-tail cascodes sat at -0.13 V of margin at ss_hot with the
       outputs 0.5 V down, and shared their gate with the input-tail cascode.
     - risks headroom and loop gain
     - The tail devices and their reference run at a quarter of the overdrive
       at the same area, which lowers nb and the shared cascode gate. A gate of
       their own was tried first and brought a notch into the feedback
       follower loop (design notes).
     - The headroom bench drives both polarities at both common-mode ends. In
       S6 the feedback-tail cascode keeps 95.6 mV at ss_hot at -0.5 V.
   * - N4
     - Fast and hot at low supply, and the comparator and trim benches, were not
       in the planned crossing runs.
     - minor, blocks closing the corners
     - crossings/lepbridge.toml adds ff 4.5 V 125 °C, ff 5.5 V -40 °C with
       high resistance, sf 4.5 V 125 °C and fs 4.5 V -40 °C, each with dvdd at
       its corner's end, outside CI.
     - X1 (`signoff sim crossings/lepbridge.toml` with ac, stb, noise, trim,
       comp, cal and headroom at the four crossings, on the circuit of commit
       67477ca with lep_core extracted, cal and comp over ten samples) met
       every row. Worst figures: gain 25.93 dB (sf_hot) to 25.99 dB, step gain
       25.922 to 26.012 dB, offset after calibration 0.155 mV (fs_cold), noise
       34.0 nV/rtHz (sf_hot), phase margins 80.6°, 79.8° and 72.2°
       (ff_hot_lowv), comparator 0.831 mV, trim span 17.78 mV (ff_hot_lowv),
       headroom 96 mV (fs_cold, CMFB tail), loop gain 59.3 dB (ff_cold_rhigh).
       No crossing was added to the sign-off corners. X2 ran the same
       benches again on the circuit of S8 (commit 0eea619, three drawn blocks
       extracted) and met every row: gain 25.933 dB (sf_hot) to 25.989 dB,
       step gain 25.948 to 26.003 dB, offset after calibration 0.193 mV
       (sf_hot), noise 34.0 nV/rtHz (sf_hot), phase margins 79.8°, 79.2° and
       71.4°, comparator 0.831 mV, trim span 17.78 mV (ff_hot_lowv), headroom
       96 mV (fs_cold), loop gain 59.3 dB, dec excursion 33 mV (ff_hot_lowv).
   * - W1
     - layout/lep_core.tcl placed device pieces in rows from the netlist, ran a
       routing channel under each row and metal4 spines at the right edge. The
       core was 1382 × 436 µm (0.60 mm²) for 0.07 mm² of gate, xp and xn
       carried 3.3 pF each and yp and yn 2.4 pF.
     - rule, area
     - A hand floorplan: the left half drawn once and placed again mirrored
       about the RS/RF array, input cell above feedback cell, sump/sumn leaving
       at the top and outp/outn entering at the bottom. Copies sit in common
       centroid around their shunts (M2P in the middle of six M3P pieces) with
       dummies at the row ends, the feedback tails in ABBA, each follower in
       its own p-well over deep n-well, RS and the tail tap at the centre of
       the array. Fewer, wider fingers (M3P 120 to 36, M1P 40 to 16), each
       piece kept narrow enough for the latch-up tap spacing. lep_sf and
       lep_omir are drawn in the same way, each with its own configuration.
     - Row core_area (project bound 250,000 µm²): 207,666 µm² in S8. The
       net capacitance table below. SIGNOFF PASS of signoff/lep_core.toml,
       lep_sf.toml and lep_omir.toml in S8.
   * - W2
     - A fresh clone's .ci/run took 27 to 32 min with one block drawn. The cal
       and cmrr benches on the extracted core, with 674 devices, took 85% of
       the bench time, and the cal runs kept every node of the circuit.
     - CPU
     - Fewer fingers (lep_core 674 to 368 extracted devices; lep_sf 143 and
       lep_omir 164 from 218 and 106 schematic fingers), and the cal bench
       saves only the nodes that it measures.
     - S8: 24 min 52 s of wall time and 165 CPU minutes for the whole .ci/run
       with three blocks extracted. Cal 4,531 s and cmrr 3,097 s of bench
       time, against 7,898 s and 4,546 s in S7 (README, CPU table).
   * - W3
     - The report readers of the logic and flow benches had no tests, so a
       changed log format would show only when CI ran the flow.
     - minor
     - The logic bench's log reader is a function of its own. Tests give each
       reader a good log, a failing one, a garbled one, a truncated one and
       one whose counts disagree (tests/cases/logic and tests/cases/flow).
     - make unit (tests/test_logic_log.py, tests/test_flow_reports.py), in S8.
   * - W4
     - dec, a 1.8 V node that drives a kit buffer, fell to -0.30 V at ss_cold
       and rose to 2.20 V at ff_hot 40 ns after clock edges.
     - risk
     - The 5 V edge of q_b reaches dec through the gate-drain capacitance of
       the output inverter. A 0.2 pF MIM capacitor from dec to vss divides it
       (design notes).
     - Row dec_excursion_design of the cal bench (at most 100 mV beyond
       either rail, ten samples, every corner): 39.0 mV worst in S8 (ff_hot).
   * - W5
     - Every operating point of lep_afe needed dynamic gmin stepping.
     - minor
     - The vcm divider floated at 0.70 V on junction leakage while cal was
       low; MVZ now parks it at vss. The remaining gmin stepping comes from the
       closed loops through the self-biased cascode mirrors of lep_core,
       lep_omir, lep_dac and lep_bias, not from a node without a DC path
       (design notes). No bench option was added.
     - The operating-point logs of the ac bench, which still start with gmin
       stepping in S8, and the two-solution and .nodeset runs of the design
       note.
   * - X1
     - The follower loops are too slow for chopping, and unequal: each swap
       flips both V-to-I cells, and a cell with time constant τ keeps about
       1 - 4fτ of a chopped signal.
     - blocks chop_gain
     - The premise (matched follower-loop crossovers) was wrong, see Y2: the
       loss follows the input cell's compensation on its copy gates. CCP and
       CCN halved, and a 2 µs guard after each swap (Y2).
     - Rows chop_gain_design and chop_gain_match_design of the cal bench's
       tail at every corner and sample in S10: 25.902 to 26.009 dB, within 0.029 dB of the continuous gain of the same run (ss_hot). The stb and
       stb_local benches give the follower-loop margins of both cells
       (pm_local 61.8° at ff_hot in S10).
   * - X2
     - Chop frequency, ripple and make before break: the nodes between the
       choppers swing by the output at each swap, and a make-before-break
       output chopper shorts the outputs.
     - blocks chop_gain or chop_ripple
     - Break before make on all three choppers (lep_nov), f = 50 kHz chosen
       from the measured loss and ripple (design notes, Copies slower than a
       swap), the ripple row at 10 mV.
     - chop_gain_design and chop_ripple_design at every corner and sample in
       S10 (ripple 7.55 mV at worst (ss_cold), 1.99 to 2.48 times the continuous residual of the same run).
   * - X3
     - NMOS switches in chop_in would give .noise negative thermal noise, so
       noise_1k would read low or NaN.
     - blocks noise_1k
     - lep_chop_in and lep_chop_out are PMOS only; no NMOS switch is in the
       signal path.
     - noise_1k at every corner with the choppers in the path, phase A held:
       35.4 nV/√Hz at ss_hot, of which the input chopper and lep_sf's series switches give 4.1 nV/√Hz in S10.
   * - X4
     - A wiring limit of 15 pF on lep_core cannot be met by any floorplan.
     - blocks the project's row
     - No row on wiring capacitance. lep_core.area_um2 holds, and the net
       table below gives the signal nets with the well part on its own.
     - lep_core.area_um2 in signoff/lep_core.toml (SIGNOFF PASS in S10,
       207,666 µm²) and the table below.
   * - X5
     - The chop bench as drafted would push CI past 40 minutes.
     - blocks the done condition
     - No separate chop bench: the gain from a 2 mV step over whole periods,
       the offset and ripple over a whole period, all in the cal bench's tail
       (Y5); the drift bench at one corner with four samples.
     - README, CPU time: 30 min 47 s of wall time and 212.5 CPU minutes for the
       whole .ci/run in S10, over the 30 minutes and 180 CPU minutes aimed
       at (design notes, Time steps of the chopped tail and Operating points
       that start from zero).
   * - Y1
     - Terminal-tied wells in the output and feedback choppers clamp the
       differential output near 0.7 V: in phase A the off switch's p+ on outp
       is forward biased into a well on outn.
     - blocks headroom, model_sndr, the chopped rows
     - Two chopper cells: lep_chop_in keeps terminal-tied wells, lep_chop_out
       (chop_out and chop_fb) has its wells on vdda and small switches.
     - Row range_design (±50 mV against the small-signal gain, choppers
       static, every corner): 0.005 to 0.090% (worst at ss_cold) in S10; the same figure with the
       choppers running in the cal bench's tail (chop_range_error_pct, printed):
       at most 0.136% (ss_hot_rlow). The planted fault chop_out_wells_on_terminal (lep_chop_out
       with its wells on its terminals) fails range_design in S10's fault
       runs. The headroom bench includes the choppers: least 65.7 mV (ss_cold, headroom_design).
   * - Y2
     - Capacitance on the feedback cell's copy gates cannot match the two
       cells at every corner.
     - blocks chop_gain
     - lep_core's compensation capacitors CCP and CCN halved (42 × 42 µm),
       after three recorded attempts at a 50 ns copy lag, and the plan's
       fallback: a 2 µs guard after each swap in which lep_cal holds chop_gd
       high and lep_nov parks the output chopper (design notes, Copies slower
       than a swap, with the five-corner table before and after).
     - The feasibility table of the design notes, and chop_gain_design and
       chop_gain_match_design at every corner and sample in S10.
   * - Y3
     - The switches and the wire of the swapped nodes cost more gain than
       budgeted.
     - blocks chop_gain
     - Small lep_chop_out switches (10/0.5 µm, 5.5 to 8.9 fF a terminal), f
       = 50 kHz. The wire of the swapped nodes exists only in the assembled
       layout of lep_afe, which is not drawn yet.
     - chop_gain_match_design in S10 on the schematics with three blocks
       extracted; the chopped gain on lep_afe's assembled extraction stays on
       signoff/pending (layout_lep_chop_in, layout_lep_chop_out, layout_lep_nov)
       until lep_afe is drawn.
   * - Y4
     - The ripple budget was broken by the feasibility runs at an assumed
       residual.
     - blocks chop_ripple_mv
     - The ripple is taken on the calibrated circuit in the cal bench's tail,
       at every corner and sample, with its ratio to the continuous residual of
       the same run printed beside it.
     - chop_ripple_design in S10: 7.55 mV at worst (ss_cold), 1.99 to 2.48 times the continuous residual of the same run.
   * - Y5
     - A separate chop bench would repeat the trim search in every run.
     - risks the CI limit
     - The chopped rows are taken in the cal bench's tail on lep_cal's own
       trim; drift is one bench at tt with four samples; each bench's cost is
       in the README's CPU table. The tail resumes at ngspice's default trtol
       (design notes).
     - README, CPU time, for S10: the cal bench took 6,041 s over its 50
       runs and the drift bench 340 s over its four; the whole .ci/run
       212.5 CPU minutes, over the 180 aimed at.
   * - Z1
     - Low poly resistance at -40 °C was never run; with 10 µA into ibias the
       trim spanned 15.59 mV.
     - blocks trim_span
     - 50 reference units, 200 nA each; the trim bench feeds exactly 10 µA.
     - Row trim_span_cold_design (crossings); T1 (design notes): 17.46 mV.

Extracted capacitance of the core's signal nets
-----------------------------------------------

Each figure is the sum of every extracted capacitor on the net, in fF, from
signoff/lep_core.toml's extraction of the placed and routed layout (commit a2c7fed,
674 devices) and of the hand-drawn one (S8, 368 devices). The isolated p-well
of each follower is tied to its source, so its junction to the deep n-well on
vdda is part of xp, xn, xfp and xfn; it is given on its own, as the extracted
capacitance from that net to vdda.

.. list-table::
   :header-rows: 1

   * - Net
     - Old layout
     - Hand-drawn
     - Of which p-well junction, old / hand-drawn
   * - xp
     - 3,340.8
     - 2,890.3
     - 2,460.6 / 2,510.1 (well 20,786 µm²)
   * - xn
     - 3,293.2
     - 2,890.3
     - 2,370.5 / 2,510.1
   * - xfp, xfn
     - 331.2, 334.7
     - 114.0, 114.0
     - 58.9 / 59.2 (well 526 µm² each)
   * - yp, yn
     - 2,430.7, 2,410.3
     - 1,586.3, 1,586.3
     -
   * - sfp, sfn
     - 718.0, 661.4
     - 448.8, 448.8
     -
   * - sump, sumn
     - 267.6, 267.9
     - 107.9, 105.8
     -
   * - outp, outn
     - 20.6, 21.3
     - 22.1, 22.1
     -
   * - all nets
     - 30,699.9
     - 23,677.4
     - vdda to vss (n-wells and deep n-wells) 11,944 / 11,873

Without its junction xp falls from about 880 fF to 380 fF. The junction stays
because every follower finger needs its own p-tap ring for the latch-up
spacing, so the well cannot shrink with wider fingers. lep_sf adds 970 fF at
sfp and sfn (577 fF of it the n-wells of the followers) and 437 fF at the
follower gates, and lep_omir 274 fF at sump and sumn and 73 to 75 fF at the
outputs.

