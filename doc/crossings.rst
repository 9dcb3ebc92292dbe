Crossings
=========

The sign-off corners pair slow transistors with high resistors and
capacitors and fast ones with low, because that is where the centre
frequency and the noise reach their ends. The specification's ranges allow
other crossings, and a block can fail at one of them while every sign-off
corner passes. ``make crossings`` runs each block's shortest bench once at
four of them, from ``crossings/crossings.toml``, which CI does not run.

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

The benches are startup (bias_gen and the whole filter), cmfb (the common-mode
loops), transconductor (one unit), fc and im3 (the filter), and headroom
(saturation margins, on the schematic because it probes devices by name).
Every other figure comes from the drawn section, extracted, in all three
places of the cascade.

Results
-------

From ``make crossings`` on 2026-12-21, after the changes below. Every row
holds except the dynamic range stretch row at ss_hot_low.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_low
     - ff_hot_low
     - ss_hot_low
     - ff_cold_high
   * - Start-up, us (at most 50)
     - 0.18
     - 0
     - 0
     - 0.15
   * - Supply current, uA
     - 1176
     - 1155
     - 1472
     - 821
   * - vcm, V
     - 1.041
     - 1.035
     - 1.102
     - 0.986
   * - CMFB phase margin, deg (at least 55)
     - 71.8
     - 67.1
     - 69.7
     - 66.5
   * - Unit Gm, uS
     - 62.1
     - 49.0
     - 59.0
     - 45.5
   * - Unit excess noise factor
     - 2.13
     - 2.11
     - 2.13
     - 2.09
   * - Unit IM3, dBc
     - -61.8
     - -64.6
     - -66.2
     - -60.5
   * - Trim code
     - 27
     - 10
     - 24
     - 4
   * - Centre frequency error, % (at most 3)
     - 0.79
     - 0.24
     - 0.72
     - 0.21
   * - Trim reach, % (at least 0)
     - 6.6
     - 33.6
     - 11.2
     - 14.7
   * - IM3, dBc (at most -40)
     - -43.1
     - -46.2
     - -42.7
     - -43.8
   * - Dynamic range, dB (stretch, at least 60)
     - 61.7
     - 60.7
     - 59.5 (missed)
     - 61.0
   * - Least margin above saturation, mV: cmfb pairs, vcmfb mirror, tails, loads
     - 79, 160, 84, 279
     - 132, 386, 119, 138
     - 105, 235, 59, 94
     - 454, 524, 141, 636

The output common modes, which the start-up bench judges against vcm, sat
between -17 and +36 mV of vcm at these crossings and at the sign-off
corners in a startup run of the same circuit.

What the crossings found
------------------------

Two crossings missed a row before the changes above. Both were mended, and
the design notes give the cause of each.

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
   RF and RR were shortened by 14 %, and the crossing now reads -42.7 dBc.
   ss_hot_low is kept as a corner of every row in ``signoff/invif.toml``,
   so CI holds it.

The dynamic range stretch row misses at ss_hot_low by 0.5 dB. It gates
nothing, and it meets 60 dB at the four sign-off corners.
