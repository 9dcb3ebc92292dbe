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
loops), transconductor (one unit), fc and im3 (the filter), and headroom
(saturation margins, on the schematic because it probes devices by name).
Every other figure comes from the drawn section, extracted, in all three
places of the cascade.

Results
-------

From ``make crossings`` on 2026-12-22 (log ended 20:33 UTC), with the
servo in bias_gen, the resized cmfb and RF at 20 um. Every binding row
holds at the five crossings. The start-up bench ran its ten fixed-seed
samples at each crossing as well, because the rows that take them come
with ``signoff/invif.toml``.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_low
     - ff_hot_low
     - ss_hot_low
     - ff_cold_high
     - ff_hot_high
   * - Start-up, us (at most 50)
     - 1.16
     - 0
     - 0.07
     - 0.06
     - 0.02
   * - Start-up, worst of ten samples, us
     - 2.37
     - 0.31
     - 0.43
     - 1.54
     - 0.07
   * - Supply current, uA
     - 1191
     - 1175
     - 1492
     - 836
     - 1051
   * - vcm, V
     - 1.039
     - 1.035
     - 1.101
     - 0.986
     - 1.040
   * - Largest output common-mode error, mV (at most 40)
     - 5.6
     - 3.1
     - 5.6
     - 2.4
     - 3.9
   * - The same, worst of ten samples, mV
     - 32.8
     - 29.6
     - 29.1
     - 28.6
     - 29.1
   * - CMFB phase margin, deg (at least 55)
     - 66.6
     - 66.1
     - 66.4
     - 66.3
     - 66.1
   * - Unit Gm, uS
     - 61.9
     - 49.1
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
     - +1.70
     - -3.86
     - +3.18
     - -5.14
     - -1.42
   * - Centre frequency error, % (at most 3)
     - 0.27
     - 0.93
     - 0.59
     - 1.07
     - 0.04
   * - Trim reach, % (at least 0)
     - 6.8
     - 31.8
     - 11.6
     - 12.5
     - 6.9
   * - IM3, dBc (at most -40)
     - -43.9
     - -47.0
     - -46.3
     - -42.1
     - -47.0
   * - Dynamic range, dB (stretch, at least 60)
     - 61.9
     - 60.9
     - 61.1
     - 59.9
     - 60.5
   * - Least margin above saturation, mV: cmfb pairs, vcmfb mirror, tails, loads
     - 56, 287, 84, 283
     - 133, 428, 119, 215
     - 71, 367, 58, 121
     - 466, 521, 132, 719
     - 494, 424, 125, 575

The start-up bench judges every output common mode against vcm, and the
largest error over the six integrators is the row output_cm, which holds
it at 40 mV. Before the servo, seven of ten samples at ff, 1.98 V, 85 C
with high passives read over 40 mV and two did not start (design review,
finding 37). They now read 29.1 mV at worst. The dynamic range stretch
row misses at ff_cold_high by 0.08 dB. The stretch IRR row's samples at
ss_hot_low come with the sign-off run (see the README).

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
   dBc, and RF at 20 um brought it to -46.3 dBc in the run above.
   ss_hot_low is kept as a corner of every row in ``signoff/invif.toml``,
   so CI holds it.

Common mode at ff_hot_high
   At ff, 1.98 V, 85 C with high resistors and capacitors, section 1's
   outputs sat 50.8 mV above vcm, so the start-up judgement failed (90
   us). RR went to 84 um, which centred the spread of the common-mode
   error over the corners and crossings (design notes, Common mode at the
   fast, hot crossing), and the crossing read 33.3 mV. The servo in
   bias_gen has since replaced that replica, and the crossing reads 3.9 mV
   (29.1 mV on the worst of ten samples).

The dynamic range stretch row missed at ss_hot_low by 0.5 dB in the run
of 2026-12-21, and it reads 61.1 dB there in the run above. It is met at
the sign-off corners (60.1 dB at ss_cold, README).
