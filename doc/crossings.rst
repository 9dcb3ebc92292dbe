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

From ``make crossings`` on 2026-12-22 (log ended 16:17 UTC), with the
redrawn array and the resistors at four times the area. Every row holds
at the five crossings, the dynamic range stretch row included.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_low
     - ff_hot_low
     - ss_hot_low
     - ff_cold_high
     - ff_hot_high
   * - Start-up, us (at most 50)
     - 0.20
     - 0
     - 0
     - 0.12
     - 0.12
   * - Supply current, uA
     - 1175
     - 1157
     - 1472
     - 822
     - 1032
   * - vcm, V
     - 1.041
     - 1.035
     - 1.102
     - 0.986
     - 1.039
   * - Largest output common-mode error, mV (at most 40)
     - 32.1
     - 12.8
     - 23.1
     - 22.1
     - 33.3
   * - CMFB phase margin, deg (at least 55)
     - 73.9
     - 67.2
     - 70.6
     - 66.4
     - 65.1
   * - Unit Gm, uS
     - 61.9
     - 49.1
     - 58.8
     - 45.7
     - 43.3
   * - Unit excess noise factor
     - 2.13
     - 2.11
     - 2.13
     - 2.09
     - 2.10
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
     - +1.21
     - -3.06
     - +3.05
     - -3.83
     - +0.05
   * - Centre frequency error, % (at most 3)
     - 0.13
     - 0.70
     - 0.55
     - 0.70
     - 0.38
   * - Trim reach, % (at least 0)
     - 7.0
     - 32.2
     - 11.6
     - 13.0
     - 7.3
   * - IM3, dBc (at most -40)
     - -42.5
     - -46.8
     - -45.4
     - -43.0
     - -48.2
   * - Dynamic range, dB (stretch, at least 60)
     - 61.4
     - 61.0
     - 60.8
     - 60.6
     - 61.3
   * - Least margin above saturation, mV: cmfb pairs, vcmfb mirror, tails, loads
     - 74, 123, 83, 266
     - 154, 331, 119, 170
     - 96, 183, 58, 101
     - 470, 529, 141, 662
     - 491, 440, 125, 494

The start-up bench judges every output common mode against vcm, and the
largest error over the six integrators is the row output_cm, which holds
it at 40 mV. These runs have no mismatch. The stretch IRR row's mismatch
samples at ss_hot_low are not part of this run (see the README).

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
   dBc, and it reads -45.4 dBc in the run above.
   ss_hot_low is kept as a corner of every row in ``signoff/invif.toml``,
   so CI holds it.

Common mode at ff_hot_high
   At ff, 1.98 V, 85 C with high resistors and capacitors, section 1's
   outputs sat 50.8 mV above vcm, so the start-up judgement failed (90
   us). RR went to 84 um, which centres the spread of the common-mode
   error over the corners and crossings (design notes, Common mode at the
   fast, hot crossing). The crossing now reads 33.3 mV.

The dynamic range stretch row missed at ss_hot_low by 0.5 dB in the run
of 2026-12-21, and it reads 60.8 dB there in the run above. At ss_cold,
a sign-off corner, it misses by 0.23 dB (README).
