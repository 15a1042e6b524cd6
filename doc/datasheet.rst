LEPBRIDGE datasheet
===================

LEPBRIDGE amplifies the differential output of a resistive bridge by 20 with a
start-up offset calibration. It is meant for the sensor channel of a pressure or
strain transmitter, where the bridge sits at half the analog supply and a few
millivolts of amplifier offset would swamp the signal.

Operation
---------

The bridge drives two PMOS source followers, which lift its common mode by one
VGS. Each follower drives a gm-boosted flipped-voltage-follower V-to-I cell, and
the input cell converts the differential voltage across RS (10 kΩ) into a pair of
currents. A second cell converts the output across RF (200 kΩ). Both cells copy
their shunt currents six times into two summing nodes, with opposite sense, and
the loop drives the high-impedance outputs until the two copies balance, so the
gain is RF/RS. The outputs are set to 0.4 VDDA plus one VGS in common mode by a
loop that senses the centre tap of RF.

At power-up the calibration logic waits for the release of rst_n, ties both
follower gates to vcm, and runs a 7-bit successive-approximation search of the
trim DAC with the on-chip comparator. done rises 170 µs after the release at the
50 kHz clock, and the amplifier then runs on the bridge with the code held.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Use
   * - inp, inn
     - in
     - VDDA
     - bridge outputs, common mode VDDA/2 ± 0.25 V
   * - outp, outn
     - out
     - VDDA
     - differential output, high impedance, up to 20 pF each
   * - ibias
     - in
     - VDDA
     - 10 µA reference current into the pin, which sits 1.1 to 1.4 V above VSS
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
   * - vdda, dvdd, vss
     - supply
     -
     - 4.5 to 5.5 V, 1.62 to 1.98 V, ground

Characteristics
---------------

All figures are from run S6 of the README (`signoff run
signoff/lepbridge.toml` on commit 67477ca), worst over the five corners tt,
ss_cold, ss_hot, ss_hot_rlow and ff_hot, both ends of the common-mode range,
and ten mismatch samples where the row has them. lep_core is its extraction
from the drawn layout (capacitance only) in every bench that contains it; the
other blocks are schematics with estimated wire loads. The comparator figure is
from its own bench, which has no lep_core.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Worst in S6
   * - Closed-loop gain, 10 Hz to 10 kHz
     - 25.6 to 26.4 dB
     - 25.914 to 25.988 dB
   * - Gain of a step after calibration, ten samples
     - 25.6 to 26.4 dB
     - 25.917 to 26.011 dB, standard deviation 0.023 dB
   * - Input offset after calibration
     - 0.5 mV
     - 0.164 mV
   * - Input offset before calibration (reported only)
     -
     - 4.0 mV largest
   * - Calibration time after reset release
     - 200 µs
     - 170.04 µs
   * - Output common mode settled after the supply ramp
     - 40 µs
     - 0.43 µs
   * - CMRR at 50 Hz after calibration
     - 80 dB
     - 96.5 dB
   * - Input noise at 1 kHz
     - 40 nV/√Hz
     - 35.3 nV/√Hz
   * - Input noise, 0.1 Hz to 1 kHz (stretch, estimate from .noise)
     - 2 µVrms
     - 1.66 µVrms
   * - Phase margin, differential / common-mode / follower loops, 20 pF
     - 55°
     - 80.5° / 79.8° / 72.3°
   * - Differential loop gain at 10 Hz (the project's own bound)
     - 43 dB
     - 58.5 dB
   * - Least VDS - VDSAT in the signal path, outputs at rest and ±0.5 V (the project's own bound)
     - 50 mV
     - 65.6 mV
   * - 5 V supply current at typical
     - 1.2 mA
     - 0.61 mA
   * - Comparator offset (schematic)
     - 5 mV (2 mV held by the project)
     - 0.834 mV
   * - Trim range at the input, lesser direction
     - 16 mV
     - 17.64 mV

The drawn core alone (signoff/lep_core.toml, commit 67477ca) has zero DRC
errors, matches its schematic, and gives an input-to-feedback transconductance
ratio of 26.007 to 26.018 dB with its summing nodes held. It measures
1382 × 436 µm.

.. image:: layout_lep_core.png
   :width: 100%

The schematics of every block are in doc/sch_*.png, for example the output
mirrors and their common-mode loop:

.. image:: sch_lep_omir.png
   :width: 100%

Changes from the ECG original
-----------------------------

The design follows the current-balancing amplifier of *Low Noise Amplifier for
an Electro-Cardiogram Integrated Circuit Analog Front End* (Chapter 2), with its
gain of 20, its 1:4 output mirrors for a high second pole and its source
followers ahead of the input pairs. We changed four things.

* The 5 V devices and their headroom. The bridge sits at half of a 4.5 to 5.5 V
  supply, so every block runs on g5v0d10v5 devices, and the input cell's drain
  nodes are placed for the worst case of 4.5 V, -40 °C and the bridge 0.25 V
  above VDDA/2.
* gm boosting. The plain differential pairs of the original become flipped
  voltage followers, whose local loop divides their 1/gm so that the 2/gm term
  stays far below RS. The NMOS followers sit in isolated p-wells tied to their
  sources, so their body effect does not scale the gain or move it with the
  common mode.
* A bridge band in place of 0.1 to 200 Hz. The closed-loop bandwidth is
  95 to 126 kHz over the corners in S6, so the gain holds to 10 kHz (25.914 dB
  worst from 10 Hz to 10 kHz in S6). RS and RF are 10 kΩ and 200 kΩ
  from 5 kΩ units, which keeps their thermal noise inside the 40 nV/√Hz budget.
* An offset trim. SKY130 mismatch leaves millivolts at the input (up to 4.0 mV
  in S6's samples), so a 7-bit current DAC at the summing nodes and a
  comparator on the outputs trim it at start-up.
