Crossings
=========

The sign-off corners pair slow transistors with high resistors and
capacitors and fast ones with low, because that is where the centre
frequency and the noise reach their ends. The specification's ranges allow
other crossings, and a block can fail at one of them while every sign-off
corner passes. ``make crossings`` runs each block's shortest bench once at
five of them, from ``crossings/crossings.toml``, which CI does not run.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_low
     - ss
     - 1.62 V
     - -20 C
     - low
   * - ff_hot_low
     - ff
     - 1.62 V
     - 85 C
     - typical
   * - ss_hot_low
     - ss
     - 1.62 V
     - 85 C
     - low
   * - ff_cold_high
     - ff
     - 1.98 V
     - -20 C
     - high
   * - ff_hot_high
     - ff
     - 1.98 V
     - 85 C
     - high

The benches are startup (bias_gen and the whole filter), cmfb (the common-mode
loops), transconductor (one unit), fc and im3 (the filter), wake (power-down,
its current and the wake), and headroom (saturation margins, on the
schematic because it probes devices by name). Every other figure comes from
the drawn section, extracted, in all three places of the cascade.

Results
-------

From ``make crossings`` on 2026-12-23 (26 min 7 s, run beside ``make
test``; log ended about 00:27 UTC), with the power-down devices in
bias_gen, the servo's 2:1 output mirrors and 9 pF of decoupling budget on
vbp and on vcm. Every binding row holds at the five crossings, and so
does every power-down row. The start-up and wake benches ran their ten
fixed-seed samples at each crossing as well, because the rows that take
them come with ``signoff/invif.toml``.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_low
     - ff_hot_low
     - ss_hot_low
     - ff_cold_high
     - ff_hot_high
   * - Start-up, us (at most 50)
     - 5.70
     - 4.24
     - 3.65
     - 6.14
     - 3.74
   * - Start-up, worst of ten samples, us
     - 6.54
     - 4.50
     - 3.81
     - 7.44
     - 4.18
   * - Supply current, uA
     - 1193
     - 1177
     - 1494
     - 837
     - 1052
   * - vcm, V
     - 1.041
     - 1.036
     - 1.103
     - 0.987
     - 1.041
   * - Largest output common-mode error, mV (at most 40)
     - 5.5
     - 3.1
     - 5.5
     - 2.3
     - 3.9
   * - The same, worst of ten samples, mV
     - 27.6
     - 23.1
     - 25.6
     - 20.9
     - 22.7
   * - CMFB phase margin, deg (at least 55)
     - 66.5
     - 65.9
     - 66.4
     - 66.0
     - 65.7
   * - Unit Gm, uS
     - 61.9
     - 49.2
     - 58.8
     - 45.7
     - 43.3
   * - Unit excess noise factor
     - 2.24
     - 2.21
     - 2.24
     - 2.20
     - 2.21
   * - Unit IM3, dBc
     - -61.8
     - -64.6
     - -66.2
     - -60.4
     - -64.9
   * - Trim code
     - 26
     - 10
     - 23
     - 4
     - 2
   * - Trim phase at 2 MHz, deg
     - +1.76
     - -3.81
     - +3.25
     - -5.11
     - -1.40
   * - Centre frequency error, % (at most 3)
     - 0.29
     - 0.91
     - 0.61
     - 1.06
     - 0.03
   * - Trim reach, % (at least 0)
     - 6.8
     - 31.8
     - 11.5
     - 12.6
     - 6.9
   * - IM3, dBc (at most -40)
     - -43.9
     - -47.0
     - -46.0
     - -42.1
     - -47.0
   * - Dynamic range, dB (stretch, at least 60)
     - 61.9
     - 60.9
     - 60.9
     - 59.9
     - 60.5
   * - Supply current in power-down, uA (at most 0.1)
     - 0.0197
     - 0.0649
     - 0.0331
     - 0.0235
     - 0.0982
   * - The same, greatest of ten samples, uA
     - 0.0200
     - 0.0682
     - 0.0336
     - 0.0248
     - 0.1059
   * - Wake, us (at most 10)
     - 3.5
     - 4.0
     - 3.5
     - 6.0
     - 6.0
   * - The same, worst of ten samples, us
     - 4.0
     - 4.5
     - 3.5
     - 7.0
     - 6.5
   * - Back after a 50 ns pulse, us (at most 10)
     - 2.95
     - 2.95
     - 2.45
     - 4.95
     - 4.45
   * - Least margin above saturation, mV: cmfb pairs, vcmfb mirror, tails, loads
     - 55, 287, 84, 281
     - 131, 428, 119, 213
     - 69, 367, 58, 118
     - 466, 521, 132, 718
     - 493, 424, 125, 573

The start-up bench judges every output common mode against vcm, and the
largest error over the six integrators is the row output_cm, which holds
it at 40 mV. Before the servo, seven of ten samples at ff, 1.98 V, 85 C
with high passives read over 40 mV and two did not start (design review,
finding 37). They now read 22.7 mV at worst there, and 27.6 mV at
ss_cold_low. The start-up is slower than before the power-down work (1.16
us at ss_cold_low then), because vbp and vcm now carry 9 pF each.

The power-down current is the leakage of the held macro plus what is
still decaying after 20 us. At ff, 1.98 V, 85 C it reads 0.098 uA, and
the greatest of ten samples there is 0.106 uA, over the 0.1 uA that the
row holds at the sign-off corners. A one-off run with a 1 ms sleep at
that crossing (``signoff sim`` of 2026-12-23, design notes, Power-down)
read 0.069 uA at its end, and the same 6.0 us wake as after
20 us. After the second wake the IRR moved by
at most 0.005 dB, the differential DC by at most 0.001 mV and the common
modes by less than 0.001 mV, on every sample of every crossing.

The dynamic range stretch row misses at ff_cold_high by 0.06 dB. The
stretch IRR row's samples at ss_hot_low come with the sign-off run (see
the README).

What the crossings found
------------------------

Three crossings missed a row before the changes above. Each was mended,
and the design notes give the cause of each.

Output common mode at ss_cold_low
   The first crossing run, on the schematic, read 90 us at ss_cold_low,
   because every output common mode sat 57 mV below vcm against a 50 mV
   window. The replica MPR in bias_gen moved to L = 1 um and vcm came down
   by about 40 mV. The startup row at the sign-off corners covers the same
   check.

IM3 at ss_hot_low
   The run of 2026-12-21 before the last change read -38.4 dBc at
   ss_hot_low (-42.8 at ss_cold_low, -43.4 at ff_hot_low, -43.5 at
   ff_cold_high), with 61 mV of margin on the loads and 59 mV on the tails.
   RF and RR were shortened by 14 %, after which the crossing read -42.7
   dBc. With the servo the loads took a larger share and it fell to -38.1
   dBc, and RF at 20 um brought it to -46.0 dBc in the run above.
   ss_hot_low is kept as a corner of every row in ``signoff/invif.toml``,
   so CI holds it.

Common mode at ff_hot_high
   At ff, 1.98 V, 85 C with high resistors and capacitors, section 1's
   outputs sat 50.8 mV above vcm, so the start-up judgement failed (90
   us). RR went to 84 um, which centred the spread of the common-mode
   error over the corners and crossings (design notes, Common mode at the
   fast, hot crossing), and the crossing read 33.3 mV. The servo in
   bias_gen has since replaced that replica, and the crossing reads 3.9 mV
   (22.7 mV on the worst of ten samples).

The dynamic range stretch row missed at ss_hot_low by 0.5 dB in the run
of 2026-12-21, and it reads 60.9 dB there in the run above. It is met at
the sign-off corners (60.1 dB at ss_cold, README).
