Invif datasheet
===============

Invif is a complex gm-C bandpass filter for the I/Q outputs of a low-IF
receiver, built as a hard macro on SKY130. It passes a 1 MHz channel
centred at +2 MHz and rejects the image channel, which the mixers bring
down to -2 MHz, on the other side of zero. Its main figure is
image rejection (IRR), the ratio of the output for a positive-sequence
input tone to the output for a negative-sequence tone at the same
frequency.

The filter is a cascade of three identical complex first-order sections.
Each section is a pair of lossy gm-C integrators (I and Q) cross-coupled
by transconductors, which puts its pole at +2 MHz with a half-width of
about 0.98 MHz. The image rejection of the three sections adds in dB, so no
single section carries it. A constant-gm bias makes the transconductors
track the loss resistors, so the gain and the bandwidth over centre
frequency hold over process and temperature, and only the centre frequency
moves with the product of resistance and capacitance. A 5-bit capacitor
trim, shared by all twelve integrator output nodes, sets it back to 2 MHz.

Every figure below names the run it comes from. "The sign-off run" is the
whole ``signoff run`` of ``signoff/invif.toml`` that ended on 2026-12-23
at 14:20 UTC (``.ci/run`` on a clean clone at commit 3fd70fe), in which
all three sections are the drawn section, extracted with its wiring
capacitance, and bias_gen and the top-level netlist are schematics with
estimated loads on the bias and trim lines: wire, and on vbp and vcm 9 pF
each, the decoupling budget of the drawn macro. invif and complex_section
were SIGNOFF PASS in that run, and bias_gen and macro, which are not drawn yet, SIGNOFF OPEN with their one
row each in ``signoff/pending``.

Place in the receiver
---------------------

Invif sits between the quadrature mixers and the limiter or ADC. The
mixers deliver the wanted channel at +2 MHz and its image at -2 MHz, and
Invif keeps the first and suppresses the second before the signal is
limited or sampled.

::

                     +-------+  I   +-----------------------------+  I
              +----->| mixer |----->| iinp, iinn    ioutp, ioutn  |-----> limiter or ADC
              |      +-------+      |                             |
   RF -> LNA -+          ^ LO 0     |            Invif            |
              |      +-------+      |                             |
              +----->| mixer |----->| qinp, qinn    qoutp, qoutn  |-----> limiter or ADC
                     +-------+  Q   |                             |  Q
                         ^ LO 90    |  trim0..trim4    vdd  vss   |
                                    +-----------------------------+
                                       ^ code from the tester

Inside, the three sections share one bias generator and one trim code:

::

             section 1            section 2            section 3
   iinp/n -> +----------+  I  -> +----------+  I  -> +----------+ -> ioutp/n
             | I  <-Gc- |        | I  <-Gc- |        | I  <-Gc- |
             | Q  -Gc-> |        | Q  -Gc-> |        | Q  -Gc-> |
   qinp/n -> +----------+  Q  -> +----------+  Q  -> +----------+ -> qoutp/n
                  |                   |                   |
   trim0..4 ------+-------------------+-------------------+   (one code for all)
   bias_gen: vbn, vbp and vcm to every section

Each integrator holds one input transconductor (Gi), two coupling units
(Gc), the loss resistor RL across its outputs, a common-mode feedback
amplifier and a trimmed capacitor on each output.

Each unit's pmos loads come in two parts. The fixed part takes about 80 %
of the tail current at vbp, and the common-mode feedback sets the rest.
bias_gen drives vbp from a servo that holds the drain of a replica of a
third of a unit's half at vcm, with the replica's controlled load at the
feedback amplifier's own output at balance. Each integrator's feedback
then corrects only its own mismatch, and the output common mode stays
within a few millivolts of vcm over process, supply and temperature.

A positive-sequence input has Q lagging I by 90 degrees (I = cos wt,
Q = sin wt), and that is the wanted channel at +2 MHz. Where the
receiver's LO phasing puts the wanted channel at -2 MHz instead, swapping
qinp with qinn negates Q and moves it to +2 MHz.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 30 44

   * - Pin
     - Direction
     - Range
     - Function
   * - iinp, iinn
     - in
     - 1.0 V common mode
     - I input from the mixer
   * - qinp, qinn
     - in
     - 1.0 V common mode
     - Q input from the mixer
   * - ioutp, ioutn
     - out
     - common mode within 40 mV of vcm, which lies between 0.99 and
       1.10 V
     - I output
   * - qoutp, qoutn
     - out
     - as ioutp, ioutn
     - Q output
   * - trim0 to trim4
     - in
     - CMOS levels, 0 or vdd
     - trim code, trim0 the least significant bit. Code N adds N units of
       0.40 pF to each of the twelve output nodes.
   * - pwdn
     - in
     - CMOS levels, 0 or vdd
     - power-down, active high: every branch off (see Power-down). Tie it
       to vss where the filter never sleeps.
   * - vdd
     - supply
     - 1.62 to 1.98 V
     - supply
   * - vss
     - supply
     - 0 V
     - ground

The symbol for xschem is ``xschem/invif.sym``. It netlists as
``X... iinp iinn qinp qinn ioutp ioutn qoutp qoutn trim0 trim1 trim2 trim3
trim4 pwdn vdd vss invif``, which is the port order of ``netlist/invif.spice``.
It does not expand a schematic, so a testbench must include
``netlist/invif.spice`` and the cells below it. The output common mode
above is the row output_cm of the startup bench on the extracted section.
It reads at most 5.5 mV in the sign-off run without mismatch
(ss_hot_low), 29.1 mV on the ten fixed-seed samples at the four corners
(ss_cold, sample 8, row output_cm_mismatch) and 27.6 mV on ten samples at
the crossings (ss_cold_low, ``make crossings`` of 2026-12-23).

Operating conditions
--------------------

The rows hold under the conditions that the benches apply. Other source
impedances, loads and input common modes have not been simulated.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Condition
     - Value
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -20 to 85 C
   * - Input common mode
     - 1.0 V on every input pin
   * - Source impedance
     - 1 kohm in series with each input pin (noisy in the noise rows)
   * - Output load
     - 1 pF from each output pin to vss, the next stage's input and
       routing, and up to 2 pF in the rows marked 2 pF (see Output)
   * - Input level
     - 150 mVpp differential per tone in the tone and IM3 rows
   * - Trim pins
     - held at 0 or vdd

Each row holds at five corners, and the mismatch rows take ten fixed-seed
samples at each of the first four.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ss_cold
     - ss
     - 1.62 V
     - -20 C
     - high
   * - ff_cold
     - ff
     - 1.98 V
     - -20 C
     - low
   * - ss_hot_low
     - ss
     - 1.62 V
     - 85 C
     - low

The specification limits power at typical only. The tone bench of the
sign-off run gives the supply power at every corner, after trim:

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ss_hot_low
   * - Supply power (mW)
     - 1.97
     - 1.74
     - 1.38
     - 2.31
     - 2.42

At typical process the supply power rises with temperature, because the
constant-gm bias draws a current proportional to absolute temperature,
and with the supply. The table gives the supply power after trim and, in
parentheses, the supply current (tone bench on the extracted section,
``signoff sim signoff/invif.toml tone --corner tt --at
temp=-20,27,37,45,85 --at vdd=1.62,1.8,1.98`` on 2026-12-23):

.. list-table::
   :header-rows: 1

   * - Temperature
     - 1.62 V
     - 1.80 V
     - 1.98 V
   * - -20 C
     - 1.55 mW (0.959 mA)
     - 1.77 mW (0.982 mA)
     - 1.98 mW (1.002 mA)
   * - 27 C
     - 1.74 mW (1.073 mA)
     - 1.97 mW (1.096 mA)
     - 2.21 mW (1.115 mA)
   * - 37 C
     - 1.78 mW (1.098 mA)
     - 2.02 mW (1.120 mA)
     - 2.26 mW (1.139 mA)
   * - 45 C
     - 1.81 mW (1.117 mA)
     - 2.05 mW (1.139 mA)
     - 2.29 mW (1.158 mA)
   * - 85 C
     - 1.96 mW (1.210 mA)
     - 2.22 mW (1.232 mA)
     - 2.48 mW (1.251 mA)

The specification's 2 mW holds at typical (tt, 1.80 V, 27 C). At 1.80 V
the power passes 2 mW between 27 and 37 C, and at 1.98 V it is over 2 mW
from 27 C up. A body-worn part runs at 30 to 37 C.

Power-down
----------

pwdn high holds every branch of the macro off. Inside bias_gen it pulls
the tails' bias vbn to vss and the core's pfet gates to vdd, holds the
start-up off, pulls the loads' bias vbp to vss and opens the vcm
reference's diode. pwdn low is the normal mode, in which every row holds.
The supply current below is taken from the transient in the last 5 us of
each 20 us sleep (the larger of two), not from an operating point. The
wake is counted from pwdn's fall until, on averages over each period of a
2 MHz positive-sequence tone at the inputs (150 mVpp), the supply current
is within 2 % of its final value, vcm and every integrator's output common
mode within 10 mV of theirs, every integrator's differential DC within
10 mV of zero and its 2 MHz amplitude within 2 % of its final value (wake
bench of the sign-off run, trim code 12):

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ss_hot_low
   * - Supply current in power-down (uA)
     - 0.023
     - 0.036
     - 0.022
     - 0.018
     - 0.033
   * - Wake, the slower of two (us)
     - 4.5
     - 4.5
     - 5.0
     - 4.5
     - 3.5
   * - Back after a 50 ns pulse on pwdn, from its end (us)
     - 3.45
     - 3.45
     - 3.95
     - 3.45
     - 2.45

On the ten fixed-seed mismatch samples at ss_cold the wake takes at most
5.0 us. After two sleeps the IRR at 2 MHz, each integrator's
differential DC and each common mode read as after the supply ramp, to
within 0.003 dB, 0.001 mV and 0.001 mV at every corner: a mode
change leaves no latched state. At the crossings (``make crossings`` of
2026-12-23) the current reaches 0.098 uA at ff, 1.98 V, 85 C with high
passives, and 0.106 uA on one of ten samples there, the wake at most 7.0
us (ff_cold_high, a sample); after 1 ms of sleep the current at ff,
1.98 V, 85 C read 0.069 uA.

- While powered down, the outputs are not driven to their common mode:
  the loads hold every output, and vcm, at vdd with no current. The next
  stage sees vdd at its inputs until the filter has woken, so wake the
  filter first and the next stage after it.
- The trim pins are not held inside the macro. An always-on source must
  hold the code through power-down; the filter does not need a new trim
  after a wake, and a code that falls back to 12 in sleep would leave
  about 23 dB of IRR at ff_cold (design review, finding 42).
- pwdn is a CMOS input between vss and vdd. After a 50 ns pulse the
  filter is back within the time in the table.
- The current keeps falling through a long sleep. A one-off variant of
  the wake deck with a 1 ms sleep (tone off while asleep) read 0.0006 uA
  at ss_cold and 0.0082 uA at ss_hot at its end, and the same wake, 5.0
  and 4.5 us, as after a 20 us sleep in the same run (design notes,
  Power-down). Sleeps of 50 ns, 20 us and 1 ms were simulated, none
  between and none longer.
- The decoupling on vbp and vcm slows the wake: ``netlist/invif.spice``
  carries 9 pF on each, the budget for the drawn macro, and the figures
  above include it.

Output
------

The outputs are the nodes of the last integrator, so they have no
buffer. The next stage's input and the routing load each pin, and that
capacitance adds to the integrator's own, where the trim takes it out
together with the array. A larger load therefore costs trim reach at the
slow corners. Each output pin may carry up to 2 pF to vss. At that load
the project's rows fc_reach_2pf, irr_2pf and passband_gain_2pf hold at
every corner, and in the sign-off run the least trim reach is 4.3 % (at
ss_hot, against 7.1 % at 1 pF), the least IRR 30.1 dB and the gain -0.53
to +0.76 dB.

The differential output impedance of the I output after trim, with the
inputs quiet and no load (zout bench, ``make zout`` of 2026-12-23 on the
extracted section), is:

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ss_hot_low
   * - At 1.5 MHz (kohm, deg)
     - 8.32, +12.1
     - 9.69, +11.1
     - 9.38, +11.2
     - 7.14, +11.8
     - 7.21, +10.7
   * - At 2 MHz (kohm, deg)
     - 10.5, -7.2
     - 12.1, -8.0
     - 11.7, -8.9
     - 8.98, -8.8
     - 8.96, -8.5
   * - At 2.5 MHz (kohm, deg)
     - 10.6, -30.4
     - 12.2, -30.5
     - 11.6, -32.1
     - 8.87, -32.6
     - 8.96, -30.9

The Q output is the same by symmetry. A resistive load across the
outputs would sit in parallel with RL (21 kohm at tt) and widen the band
and lower the gain, so a resistive next stage needs a buffer. Resistive
loads have not been simulated.

Rows
----

The table is generated from the sign-off runs of both configurations,
``signoff/invif.toml`` for the filter and ``signoff/complex_section.toml``
for the drawn section alone. ``make datasheet`` rewrites it, together with
the plots of the IRR and of the trim codes, after ``make test`` and
``make fc-codes``. It lists every row of the specification and
the project's own rows, with the least and greatest value over the corners
and samples, the one with the least margin, and the corners and samples
that the row covers. The netlist column says
what the row's runs simulated, from the cells file that signoff wrote
beside each deck. Every bench of the filter, the cmfb, startup and wake decks
included, ran on the extracted section, because signoff supplies the
listed cells (the extracted section among them) to deck benches as well.
signoff's own table says "on the schematic" for the filter's rows, because
bias_gen and the top level are still schematics.

.. include:: datasheet_table.rst

Noise
-----

The noise row is the noise at the I output divided by the wanted
channel's gain, integrated from 1.5 to 2.5 MHz. The noise bench trims the
filter, runs ``.noise`` at the differential I output and an AC analysis
with a positive-sequence drive at the same frequencies, divides the output
density by the gain from the I source to the I output at each point, and
integrates the square over the band. The source resistors stay noisy. This is the noise
that sets the wanted channel's SNR, and it is the usual figure for a
complex filter.

A receiver budget may instead model the front end as equal, independent
noise on the I and Q inputs. Half of that noise power lies in the negative
sequence, which the filter rejects like the image, so the same output
noise corresponds to sqrt(2) more noise on each input. The noise bench
prints both figures:

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ss_hot_low
   * - Referred to the wanted channel (uVrms)
     - 63.1
     - 76.7
     - 61.4
     - 52.2
     - 67.2
   * - Per input, equal independent noise on I and Q (uVrms)
     - 89.3
     - 108.4
     - 86.8
     - 73.8
     - 95.0

Both lines are from the noise bench of the sign-off run. The 80 uVrms limit
of the specification applies to the first. ngspice has no periodic noise
analysis, so these figures are estimates from ``.noise`` at the trimmed
operating point.

Trim
----

The centre frequency moves with R C over process and temperature. At
code 11, which centres the filter at tt, it runs from 1.56 MHz at ss_hot
to 2.68 MHz at ff_cold (fc_codes bench, ``make fc-codes`` of 2026-12-23
14:27 UTC on the extracted section). The trim adds 0 to 31 units of
0.40 pF to every integrator output node, so a higher code lowers the
centre frequency. One code serves all twelve nodes, because the five
trim pins are shared by the three sections.

The code comes from the tester, and ``trim/trim.tcl`` is the procedure.
It is picked at the temperature and supply where the filter runs:
every bench picks it at the corner where it measures, and every figure
after trim in this datasheet, row fc_trimmed among them, holds for such a
code. A code picked once and held lets the centre frequency move with
R C: at ss with high passives and 1.62 V it falls by 5.0 to 5.1 % from
-20 to 85 C at every code (ss_cold against ss_hot in the same fc_codes
run), so the code is picked again after the temperature has moved.
At each code from 0 to 31 the tester drives a positive-sequence 2 MHz
tone on both inputs (Q lagging I by 90 degrees, through the source
impedance) and measures the phase of the differential I output against
the differential I input. Each section is real at its pole, so the phase
of the cascade at 2 MHz passes through zero at the code that centres the
filter on 2 MHz. The trim picks the code whose phase is nearest zero:

1. The 32 phases are unwrapped along the code sweep, each moved by whole
   turns to within 180 degrees of the one before it.
2. The whole sweep is tried as measured and one turn either way. The turn
   on which it crosses zero is kept. Where it crosses on none, the turn
   that brings it nearest zero is kept.
3. The code whose phase is nearest zero on that turn is returned, the
   lower code on a tie, together with whether the sweep crossed zero.

The pick is always defined. A part whose sweep does not cross zero is left
at the end of the range nearest 2 MHz, and the fc bench reads the miss as
a negative trim reach (row fc_reach) while it prints the crossing as a
figure (trim_crossed, 1 or 0).

The tone should be no larger than 150 mVpp differential on each input
pair, the level of the IM3 row, where the filter is linear to better than
-40 dBc. After each code change the tester must wait at least 5 us before
it measures. Each section's envelope decays with a time constant of
1/(2 pi 0.98 MHz) = 162 ns, and the error of three sections in cascade
falls to 0.01 % in 14 time constants (2.3 us), so 5 us leaves room for
the trim pins' edges and the tester's own filtering.

Three sections turn the phase by more than 180 degrees between the ends of
the sweep, which is why the unwrap comes first. Every bench that reports a
figure after trim runs this search itself, with an AC analysis at 2 MHz in
place of the tester's tone. In the sign-off run the trim picked the codes
below, and the fc bench measured the centre frequency of the trimmed filter
as the midpoint of the -3 dB edges of the positive-sequence gain:

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ss_hot_low
   * - Code
     - 11
     - 2
     - 4
     - 26
     - 23
   * - I-path phase at 2 MHz at that code (deg)
     - +4.03
     - +0.75
     - -3.06
     - -0.45
     - +3.25
   * - Centre frequency after trim (MHz)
     - 2.024
     - 2.005
     - 1.983
     - 2.000
     - 2.012

The fc_codes bench sweeps the same filter at every code (see the plot
below). In the fc_codes run named above one code step moves the centre
frequency by 1.4 to 3.6 % at the two codes on either side of 2 MHz, and
by 1.3 to 3.6 % over the whole range, the largest steps at the low codes. A trimmed
part therefore lands within about half a step of 2 MHz. The largest error
after trim at that corner in the sign-off run is 1.19 %, at tt.

Model
-----

``model/invif.sv`` is a real-number SystemVerilog model of the filter for
records too long for the transistors, such as sweeps over mismatch and
trim code. Each complex section is one module with the I and Q
integrators, and every transconductor unit carries its own parameters:

.. math::

   C_I \frac{dy_I}{dt} = G_i \left(x_I - \tau_i \frac{dx_I}{dt}\right)
   - G_L y_I - G_c \left(y_Q - \tau_c \frac{dy_Q}{dt}\right)

   C_Q \frac{dy_Q}{dt} = G_i \left(x_Q - \tau_i \frac{dx_Q}{dt}\right)
   - G_L y_Q + G_c \left(y_I - \tau_c \frac{dy_I}{dt}\right)

G_L is 1/RL plus the units' output conductance, and C is the differential
capacitance, a quarter of the sum of the two nodes' capacitances. A unit
measured at gm with an excess phase phi at 2 MHz enters as g = gm cos phi
with tau = tan phi / (2 pi 2 MHz), so that g (1 - j w tau) is exactly the
measured transfer at 2 MHz. A negative phi is a lead. The model steps at
0.5 ns, and each section's 2 x 2 system is discretised exactly for an
input held over the step. The testbench ``model/invif_tb.sv`` drives
quadrature tones of either sequence and fits each output's phasor by
least squares over 16 whole periods, after a settling time of 32 of the
slowest section's time constants. A tone can sit between whole time
steps (``+f_exact``), so the model runs at the transistors' own frequency
points. ``make model`` builds it with Verilator.

The model bench (``benches/model.tcl``, row model_irr) takes the
parameters at the corner from the three extracted sections, with all
twelve outputs held at vcm. Each of its runs drives one pair, so the
currents into the held pairs give the admittance matrix at 2 MHz: each
unit's Gm and phase with the load it really sees, and each node's
capacitance and conductance at the trimmed code. RL comes from the
integrator's four resistor segments, and the output conductance is the
node's conductance less 1/RL, shared by the three units. The bench then
runs the model and the transistors at 2 MHz after trim and prints both.
At tt in the sign-off run it gave:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Unit Gm (mean of 18)
     - 51.3 uS
   * - Input unit phase (second section)
     - 0.62 degrees lag
   * - Coupling pair phase, I and Q (first section)
     - 0.03 and 0.05 degrees lead
   * - Unit output conductance
     - 0.92 uS
   * - RL
     - 21.0 kohm
   * - Node capacitance, sections 1 and 2, and section 3
     - 15.8 pF and 16.4 pF
   * - IRR at 2 MHz, model and transistors
     - 36.92 dB and 36.93 dB
   * - Least IRR from 1.5 to 2.5 MHz, I output, model and transistors
     - 30.47 dB and 30.62 dB
   * - Least IRR from 1.5 to 2.5 MHz, Q output, model and transistors
     - 30.63 dB and 30.77 dB

The same bench runs the model at the 101 points from 1.5 to 2.5 MHz where
the transistors' irr runs are taken, and the row model_band holds the
largest difference at any point, I and Q apart, at 0.3 dB at tt and
ss_hot. It reads 0.22 dB at tt and 0.21 dB at ss_hot in the sign-off run.
At the other corners, which the row does not hold, ``make model-sweep`` of
2026-12-23 00:48 UTC reads 0.22 dB at ss_cold, 0.19 dB at ff_cold and 0.22
dB at ss_hot_low.
The array no longer couples each I node to the Q node of the same sign,
so the coupling pairs of I and Q now have nearly equal phases (0.14 and
0.18 degrees lead at ss_hot), where the first drawn array split them into
a lag and a lead (design notes, I and Q coupled in the array).

``make model-sweep`` runs the model bench at every corner, on the ten
fixed-seed mismatch samples at ss_hot, and the bench model_codes for the
node load at every code, then sweeps the model. The record below is from
its run named in the first line. The least IRR lies at the lower band
edge at every corner, and the sweep against trim code shows that codes
above the trimmed one raise it, by moving the centre towards that edge.
The trim centres the filter instead, as the centre frequency row
requires. The mismatch spreads are taken about each sample's own mean,
since a shift that every unit of a sample shares moves only the centre,
which the trim takes out.

.. include:: model_sweep.rst

.. figure:: model_trim.png

   Least IRR of the model from 1.5 to 2.5 MHz against trim code at each
   corner, from ``make model-sweep`` with parameters from the extracted
   section.

.. figure:: model_mismatch.png

   Least IRR of the model over 100 random draws of unit mismatch at each
   corner, as a cumulative share, with the model on the ten ss_hot samples
   and the transistors on the same samples (irr_mismatch row of the
   sign-off run), from ``make model-sweep``.

Plots
-----

.. figure:: typ_response.png

   Gain of both sequences at tt after trim, from ``make typ`` on
   2026-12-23 with the drawn section extracted. The positive sequence is
   the wanted channel and the negative sequence the image. The same run
   read 37.2 dB of IRR at 2 MHz and 30.6 dB at least from 1.5 to 2.5 MHz.

.. figure:: irr_corners.png

   Least IRR of the I and Q outputs against frequency at every corner
   after trim, from the irr bench's data files of the sign-off run. The
   least is 30.2 dB, at the lower band edge at ss_hot_low.

.. figure:: irr_mismatch.png

   Least IRR from 1.5 to 2.5 MHz of each of the ten fixed-seed mismatch
   samples at each corner, from the irr_mismatch row of the sign-off run.
   Every sample meets the 25 dB limit and the 30 dB stretch row. The
   worst is 30.07 dB (ss_cold, sample 6). At ss_hot_low, where the row
   irr_stretch_crossing takes ten samples of its own, the worst is 29.86
   dB (sample 7), one of ten under 30 dB.

.. figure:: fc_codes.png

   Centre frequency of the untrimmed filter at every trim code and
   corner, from the fc_codes bench (``make fc-codes`` of 2026-12-23
   14:27 UTC on the extracted section). 2 MHz lies inside the range at
   every corner.

.. figure:: layout.png

   The drawn complex section, 550 um by 351 um, from ``make picture``.
   The I and Q integrators are mirrored about a wiring channel, and the
   capacitor array with its trim switches lies beside them.
