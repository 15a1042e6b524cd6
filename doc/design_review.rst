Design review
=============

The plan was reviewed before design work by reading it against the
specification, in three passes (ordinary operation, limits and mode changes, the
budgets), and a second time by reading the plan and the specification again.
Nothing was simulated in either review. The table keeps every
fault that was shown with a concrete case (R1 to R7 from the first review, C1
from the second), what was done about it, and the run
that covers it. Figures quoted here name their run. A case whose run is not in
place yet says so and stands on the pending list (signoff/pending).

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
     - u = N·30 nA. lep_dac derives u = 10 µA / 56 = 179 nA from its own 10 µA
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
     - Every run is listed in the budget.
     - The CI wall time of each landing is recorded in the README.
   * - C1
     - rst_n is asynchronous and may rise inside the flops' recovery window at a
       rising clock edge. If the sequence state advanced while cal stayed low,
       the search would run on the live bridge signal.
     - blocks offset_trimmed in the field
     - cal is the only flop that can change on the first edge after release,
       and every other flop holds while cal is low, so a marginal release only
       delays the whole sequence by one edge (done still at most 180 µs after
       release). No synchroniser is added.
     - tests/logic (make logic): a release at the edge with cal rising there,
       and one with cal missing the edge while the other flops leave reset,
       both giving the right code. The cal bench releases rst_n between edges.
