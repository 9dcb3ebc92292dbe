Design review
=============

The plan was reviewed before design work started, by reviewers who had only
the requirements and the plan. A second reading of the plan added case S1.
The landed first cut was then read against the plan and run from a clean
clone, which gave findings 10 to 15. Each row gives the failing case in
short, its severity, what was changed and where the project now covers it.
"Not built yet" marks a part whose cover stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - With outp on the inp drain and the cross wiring as drawn, the pole
       lands at -2 MHz. Fixing only the wiring leaves each section at -1,
       and a nearest-zero pick then returns code 0 at +43 %.
     - serious
     - The transconductor is non-inverting as labelled (outp is the drain
       of the inn device). The cross wiring in ``complex_section`` follows
       from that. ``trim::pick`` fails when the unwrapped phase does not
       cross zero.
     - ``tests/trim.test`` (a sweep that never crosses zero, and a sweep
       that wraps past 180 degrees). The fc bench at every corner. The
       planted fault ``tests/faults/swap_cross.patch``.
   * - 2
     - Opening the common-mode loop unloads cmfb_out, so the bench reads
       about 90 degrees where 52.8 is true. The ties sat inside the
       section and could not be opened on a drawn block.
     - serious
     - Two-injection probe at every tie. The ties live in ``invif.spice``
       and ``complex_section`` brings out both loop pins. The bench
       cascades all three sections and takes the least of six
       integrators at codes 0 and 31.
     - The cmfb bench (``benches/cmfb.sp``). ``tests/loop.test`` checks the
       margin computation on a known two-pole loop.
   * - 3
     - 3 uA in the CMFB diode against 0.9 to 1.7 pF of load gates puts the
       vcmfb pole at 2 to 3.4 MHz and costs about 25 degrees.
     - serious
     - The CMFB drives only the controlled 30 % of the load current. The
       controlled pfets are small (W = 16 um at L = 0.5 um) and its diode
       is degenerated like the loads, so vcmfb sees about 0.2 pF.
     - The cmfb bench at every corner, codes 0 and 31.
   * - 4
     - Nine units of a path add their IM3 nearly in phase, 17.4 dB above
       one unit. A weak-inversion constant-gm bias costs 3 dB at -20 C.
       The filter read -36 dBc at tt and -33 dBc at ss_cold.
     - serious
     - Id/Gm of 0.52 V at 27 C (26.5 uA per side, Gm 51 uS). Three
       attempts to widen the margin at ss_cold are in
       ``design_notes.rst`` (finding 13).
     - The im3 bench at every corner. The transconductor bench
       (``make transconductor``) prints the unit's IM3 at each corner,
       ss_cold among them.
   * - 5
     - The old noise point used 85 C with nominal resistors. At ss_hot it
       read 77 to 83 uVrms, because two tails put their noise on the
       differential output.
     - serious
     - Split degeneration to one tail, so the tail noise is common-mode.
       Source resistors on the pfet loads.
     - The noise bench at every corner. The transconductor bench's
       excess noise factor (``make transconductor``).
   * - 6
     - At ss_hot, code 0 offered 17.4 pF against 18.7 pF needed, which
       left 1.3 pF for gates, drains, wire and the output load.
     - serious
     - A 31-unit bank on fixed units of 0.40 pF. The first cut had 24
       fixed units and measured about 2.0 pF of non-MIM load per node
       (fc bench at tt, on the schematic). The drawn array added about 3
       codes of capacitance, so it now has 20 (finding 14).
     - The fc bench's reach at every corner, on the extracted section.
   * - 7
     - Output noise over the wanted gain reads sqrt(2) below equal noise
       on both inputs, because half of such noise is image.
     - serious in one reading
     - No change to the held figure. The noise bench prints both
       figures, and the datasheet (Noise) gives both definitions with
       both figures at every corner from the sign-off run.
     - ``tests/signal.test``: a noiseless filter with known source
       resistors, checking both figures.
   * - 8
     - A trim deck that steps codes with ``alterparam`` and ``reset``
       could draw new mismatch at every code.
     - minor
     - Codes are stepped by altering the trim-pin sources. Every deck of
       a bench holds the same circuit text.
     - Row ``same_draw`` of ``signoff/invif.toml``: at tt, on two mismatch
       samples, the trim deck and a measurement deck give the same DC
       offset at the I output, code 12, within 1 uV.
   * - 9
     - At 1.62 V and -20 C about 0.15 V is left for the tail.
     - minor
     - vcm comes from a replica of the input side (pair device,
       degeneration, tail headroom), so it follows the pair's Vgs. The
       tail sits near 0.2 V at ss_cold.
     - The startup and im3 benches at ss_cold, and ``make headroom``. The
       crossing run at ss_cold_low and ss_hot_low (``doc/crossings.rst``)
       reads 84 and 59 mV above saturation on the units' tails.
   * - S1
     - fc error and model error are held only by a maximum. A centre at
       1.90 MHz (-5 %) or a model 4 dB low would pass.
     - serious
     - Both figures are magnitudes: ``measure::error_pct`` and
       ``measure::abs_error_db`` return absolute values.
     - ``tests/measure.test`` checks both signs of each. The fc bench
       uses ``error_pct`` and the model bench ``abs_error_db``.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 10
     - The startup bench centred every band on the value at the stop, so a
       bias that never started (0 uA, outputs flat, differential outputs at
       zero) read 0 us, and so did a common-mode latch.
     - serious
     - The post script judges the final state: the supply current within
       25 % of the current designed at the corner (1.04 mA at 27 C with
       nominal resistors, scaled by T/R), every output common mode within
       50 mV of vcm, and vcm from 0.90 to 1.20 V. Otherwise the figure is
       the whole run after the ramp, 90 us.
     - ``tests/startup.test`` (a dead-bias table, a latched table, and the
       post script itself on both). The planted fault
       ``tests/faults/no_startup.patch`` (MS2's gate on vss) is caught by
       the startup row at every corner.
   * - 11
     - same_draw compared a deck with itself: both decks held code 12 and
       the same parameters, and with no mismatch both offsets were zero.
     - serious
     - The measurement deck carries the tone bench's amplitudes and phases
       and code 20, with its trim pins altered to 12. Row
       ``same_draw_offset`` holds the offset's magnitude at 20 uV or more.
       With no mismatch it reads 4 pV (``signoff sim`` of draw at tt with
       ``--samples 0``, on the schematic).
     - Rows ``same_draw`` and ``same_draw_offset`` of
       ``signoff/invif.toml``.
   * - 12
     - ``make typ`` called gnuplot, which nothing installed.
     - serious for a user
     - As root, ``make typ`` installs the Debian package gnuplot-nox the way
       ``.ci/run`` installs its packages. Anyone else gets one line naming
       the package.
     - Run on this machine without gnuplot (it installed the package and
       drew the plot), and as an unprivileged user (the one-line message).
       CI does not run ``make typ``.
   * - 13
     - IM3 had 0.2 dB of margin at ss_cold.
     - serious risk
     - A third attempt, recorded in ``design_notes.rst``: more core
       current, the replica MPR at L = 1 um, a lower vcm and a shorter RF.
       The whole signoff run of 2026-12-21 reads -42.1 dBc at ss_cold on
       the extracted section.
     - The im3 row at every corner on the extracted section, and the im3
       bench at the crossings (``doc/crossings.rst``).
   * - 14
     - Trim reach at ss_hot was 5.7 %, and the drawn array's bottom-plate
       and wiring capacitance comes out of it.
     - serious risk
     - The array was extracted before the fixed units were frozen. With 24
       fixed units ss_hot had no code left, so the section now has 20.
     - Row fc_reach on the extracted section at every corner.
   * - 15
     - The differential-difference pairs and the vcmfb mirror might sit in
       triode at ss_cold, which the cmfb bench's common-mode check would
       not see.
     - minor
     - ``make headroom`` prints the least drain-source margin above
       saturation of the cmfb pairs, the vcmfb mirror (MNA, MNB, MPD) and
       the tails at each corner. Device probes need the schematic's names,
       so it runs with ``--schematic`` and not inside the cmfb row. The
       least margins are in ``design_notes.rst``.
     - ``make headroom``, and at the crossings.

Review of the model
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 16
     - Where no trim code centres the filter, the trim search stopped the
       fc bench, so fc_reach read no value instead of a negative reach. A
       fault that moves the centre out of the trim range would only crash
       the row.
     - serious
     - The fc bench measures codes 0 and 31 first. Where no code crosses
       zero, the trim now leaves the code nearest zero (finding 26).
     - The planted fault ``tests/faults/rdeg_length.patch`` (degeneration
       resistors 49.7 um long for 59.2 in both views) reads -7.12 % on
       fc_reach at ff_cold.
   * - 17
     - The lone unit's excess phase is mostly its gate-drain feedthrough,
       which the other integrator's coupling units cancel in a section. A
       model fed with it read 2.1 dB above the transistors at tt.
     - serious
     - The model bench takes every unit's Gm and phase, each node's
       capacitance and conductance in place, from the extracted sections'
       admittance matrix at 2 MHz. RL comes from the integrator's
       segments.
     - Row model_irr (0.04 dB at tt), and the model on the ten mismatch
       samples at ss_hot in ``make model-sweep`` (within 0.12 dB).
   * - 18
     - The drawn array couples each I node to the Q node of the same sign
       through the bottom-plate tracks of banks that are switched off
       (224 and 218 fF, against 42 and 16 fF of the other sign). It costs
       IRR at low codes, 1.3 dB at ss_hot by the model.
     - serious risk
     - None at first, with the measurements in ``design_notes.rst``. The
       array was redrawn under finding 19.
     - Rows irr and irr_mismatch on the extracted section (met, least
       28.6 dB), and the stretch row, printed as missed.

Review of the drawn section, the model and the datasheet
---------------------------------------------------------

The landed section, model and datasheet were read again, by layout and
extraction, by model, and by benches and datasheet, and run from a clean
clone. Findings 23, 24 and 27 concern the whole drawn macro and stay open
until it is drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 19
     - Every row of the array holds I and Q of the same sign over shared
       bank tracks. With the banks off, the uncancelled I-to-Q coupling
       at the outputs is 245, 205, 100 and 21 fF at codes 0, 3, 12 and 31.
     - serious
     - Rows hold one path's p and n, the bank tracks are indexed by
       parity, the metal4 buses alternate so that I-to-Q pairs of either
       sign balance, and vss shields separate the I and Q trunks and the
       bank merge lines. The coupling reads 4.99, 4.95, 3.49 and 2.83 fF.
       Trim reach at ss_hot fell from 9.6 to 8.0 %.
     - Row array_coupling (``signoff/complex_section.toml``, bench
       coupling: ``layout/coupling.tcl`` on the extraction, at most
       25 fF at the four codes), ``tests/coupling.test``, rows irr,
       irr_mismatch and irr_stretch.
   * - 20
     - Each row held one sign, so the p nodes' second moment about the
       centre was 24.3 pitch^2 against 16.5 and 15.6 for the n nodes.
     - minor
     - The new map gives all four nodes the same second moments (14.52
       and 20.49 pitch^2 in x and y) and first moments within 0.09 pitch.
     - The moments printed by the coupling bench.
   * - 21
     - The merged extraction wrote one finger's junctions times M, which
       moved area between nets (182 to 223 um2 on the output nodes
       against 214) and dropped 69.6 um2.
     - serious as a claim
     - Extraction with ``merge none``. ``layout/fingers.tcl`` sums each
       finger's area and perimeter onto the net it touches and checks the
       per-net totals of its output against its input.
     - ``tests/fingers.test`` (a fixture with unequal and turned-round
       fingers, and the planted patch
       ``tests/faults/fingers_turned_round.patch``), and the comparison
       with signoff's per-finger extraction in ``design_notes.rst``.
   * - 22
     - The model row compares IRR at 2 MHz on the lesser of I and Q, where
       the phases were fitted, so a model with every lag turned into a
       lead still read 0.099 dB.
     - serious
     - The model bench also compares model and transistors at the 101
       points from 1.5 to 2.5 MHz, I and Q apart, and takes the largest
       difference. The least values alone stopped seeing the flipped sign
       once the array was redrawn. The admittance arithmetic lives in
       ``lib/model.tcl``.
     - Row model_band (at most 0.3 dB at tt and ss_hot),
       ``tests/model_lib.test`` on a linear deck of known answer, and the
       planted fault ``tests/faults/model_lead.patch``, which reads 0.34
       and 0.60 dB.
   * - 23
     - The model has no place for admittances between sections: 100 fF
       planted between section 1's Q and section 2's I move model and
       transistors apart.
     - serious once the macro is drawn
     - Open. The sections are placed side by side only in the drawn
       macro, where the model takes the full matrix or bounds the dropped
       entries.
     - Not built yet (the drawn macro).
   * - 24
     - The trim-code sweep keeps the trimmed code's coupling at every code.
     - minor
     - Open for the model's work on the drawn macro. With the array
       redrawn the coupling no longer grows at low codes (5 fF at code 0
       against 245).
     - Not built yet (the drawn macro).
   * - 25
     - The output load is unstated, and a load on the outputs eats trim
       reach (5 pF left none at ss_hot).
     - serious
     - The datasheet allows 2 pF per output and gives the differential
       output impedance from 1.5 to 2.5 MHz.
     - Rows fc_reach_2pf, irr_2pf and passband_gain_2pf at every corner
       (bench parameter cload), ``tests/load.test``, and ``make zout``.
   * - 26
     - Three trim rules: nearest zero in the specification, a failure
       without a crossing in ``trim/trim.tcl``, the end nearest 2 MHz in
       the fc bench.
     - serious
     - One rule everywhere: the code nearest zero, with a flag that says
       whether the sweep crossed. The datasheet states it, with the tone
       level and the wait after a code change.
     - ``tests/trim.test`` (sweeps that do not cross, in both directions,
       and one beyond +180 degrees), the fc bench's trim_crossed figure,
       and row fc_reach.
   * - 27
     - The PTAT bias takes power at typical process and supply to 2.015
       mW at 45 C.
     - serious risk
     - Open for the drawn macro, with the trade against IM3, noise and
       dynamic range.
     - The power row at 45 C is not built yet. Supply power against
       temperature and supply at tt stands in the datasheet, from the
       tone bench's ``signoff sim`` on 2026-12-22 at five temperatures
       and three supplies (2.05 mW at 45 C and 1.80 V, extracted
       section, with the servo in bias_gen).
   * - 28
     - At ff, 1.98 V, 85 C with high passives, section 1's output common
       mode sits 50.8 mV above vcm, and the startup row reads 90 us.
     - serious
     - Every section sat about 49 mV high there, section 1 2 mV more
       because of the mixer's 1.0 V input. The cmfb's zero-error point
       does not track the fixed loads over process and supply. RR in
       bias_gen went from 90 to 84 um, which centres the spread (-32 to
       +33 mV over the corners and crossings).
     - Row output_cm (at most 40 mV at every corner, start-up bench),
       and the crossing ff_hot_high in ``make crossings``.
   * - 29
     - Three sections of about 0.98 MHz pole real part give 31.2 dB at the
       lower band edge, and the stretch row leaves 1.2 dB for trim error,
       mismatch and coupling.
     - analysis
     - The array fix, then the degeneration resistors at four times the
       area, for Gm matching. The worst of ten samples at ss_hot went
       from 28.70 to 30.20 dB.
     - Row irr_stretch on the extracted section and
       irr_stretch_crossing at ss_hot_low (see finding 35), and ``make
       model-sweep``.

Review of the repaired section
------------------------------

The section with the redrawn array was read again against the rows that
run mismatch samples, the trim rule and the model sweep. Findings 30 to
34 concern the self-trim plan and come with that work; findings 38 to 42,
on the power-down plan, are in the next section.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 35
     - The stretch IRR row runs its samples at the four corners of the
       specification, and ss_hot_low, a corner of every other row, read
       29.97 dB on the worst of ten. The notes said "every corner".
     - serious
     - A stretch row of the project's own at ss_hot_low on ten samples.
       The notes say "every corner" only where it holds, and give the
       spread (40 samples at ss_hot on another seed reach 29.89 dB, sigma
       0.21 dB).
     - Row irr_stretch_crossing, printed as missed at 29.64 dB (sample
       2) in ``make test`` of 2026-12-22 (run ended 20:19 UTC). irr_stretch reads 29.43 dB
       there (ss_cold, sample 2).
   * - 36
     - The nearest-zero pick can land half a step on the worse side:
       ss_hot_low code 23 at +3.05 degrees reads 30.19 dB, code 24 at
       -3.63 degrees 30.70 dB.
     - serious for the stretch row
     - The least IRR keeps rising with the code over the range the
       centre row allows, so there is no optimum to meet. A lead across
       the input units' sources (2 x 86 fF) moved the pick and met the
       stretch row on its draws, but took the largest centre error from
       0.96 to 2.37 % and to 3.21 % with 2 pF on each output. It was not
       kept. The rule stays.
     - The tone, irr and fc benches print trim_phase_deg beside their
       figures. ``design_notes.rst`` (Where the trim lands) gives each
       step at ss_hot_low and ss_hot.
   * - 37
     - The output common mode and the start-up fail under mismatch:
       62.9 mV at ss_cold on sample 2, read as not started.
     - serious
     - bias_gen sets vbp with a servo on a replica of a third of a
       unit's half against the cmfb's balanced output. The cmfb's mirrors
       are larger, its diode mirrors 2:1 into the loads, and RF is 20 um
       for the loads' headroom at ss_hot_low.
     - Rows output_cm_mismatch (worst 34.8 mV, ss_cold) and
       startup_mismatch on ten samples at the four corners, servo_pm at
       every corner, and the samples at ff_hot_high in
       ``crossings.rst``.
   * - 43
     - The model sweep drew each node's p and n capacitance apart, which
       puts its worst draw about 0.6 dB too low.
     - minor
     - The sweep draws a common and a differential part with the spreads
       and correlation of the ten samples at ss_hot (-0.999).
     - ``tests/model_draw.test`` and ``doc/model_sweep.rst``.


Review of the power-down plan
-----------------------------

The power-down plan was read with the specification, the whole plan and
the bias generator, transconductor, cmfb, netlists and start-up bench of
the time, by reading and hand arithmetic. Its findings and what the
built power-down does with them:

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 38
     - The planted fault could not be caught: most single slips in the
       power-down devices draw picoamps, and only the start-up left free
       draws current.
     - serious
     - The planted fault leaves the start-up's pull-up MS1 on in
       power-down (its gate at vss), and the power-down current row is
       0.1 uA.
     - Row pwdn_current at every corner; the fault
       ``tests/faults/startup_free_pwdn.patch``, caught by it at all five corners
       (0.79 to 2.35 uA, ``make test`` of 2026-12-23).
   * - 39
     - A wake judged as the start-up bench judges it cannot pass with a
       tone on: the tone swings each differential output by 75 mV.
     - serious
     - The wake is judged on averages over each tone period: supply
       current, vcm and each common mode settled, each differential DC
       within 10 mV of zero, each 2 MHz amplitude within 2 % of its
       final value (``lib/wake.tcl``).
     - Rows wake (every corner), wake_mismatch (ten samples at ss_cold)
       and wake_pulse, met in ``make test`` of 2026-12-23 at 5.0, 5.0
       and 3.95 us at worst; ``tests/wake.test`` on a recorded table.
   * - 40
     - The IRR after the wake had no reference, and a DC offset vanishes
       from a 2 MHz correlation.
     - serious
     - The deck opens with the supply ramp and takes both sequences after
       it and after the second wake; the offsets and common modes are
       compared as period averages.
     - Rows wake_irr (0.2 dB), wake_offset (1 mV) and wake_cm (5 mV) at
       every corner, met in ``make test`` of 2026-12-23 at 0.003 dB,
       0.001 mV and under 0.001 mV at worst.
   * - 41
     - Decoupling drawn later could break the wake.
     - serious
     - ``netlist/invif.spice`` carries 9 pF on vbp and 9 pF on vcm, the
       whole budget, and so does every bench that builds the filter. With
       that load the servo's 1:1 output slewed vbp too slowly from vdd,
       so vbp is held at vss in power-down (it rises 0.26 to 0.59 V on
       wake) and the servo's output mirrors are 2:1.
     - Every row of ``make test`` of 2026-12-23 (invif run ended 00:32
       UTC), the wake rows among them, with those loads.
   * - 42
     - "No re-trim after a wake" holds only if the trim pins survive the
       sleep.
     - serious
     - The datasheet (Power-down) states that an always-on source holds
       the trim pins through power-down.
     - Not covered yet: trim_search's testbench case in which the code
       survives a pwdn cycle comes with the self-trim work.

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 43
     - Centre-frequency and start-up figures named neither the trim
       corner nor the supply ramp.
     - minor
     - Both named in the README and the datasheet.
     - ``make fc-codes`` of 2026-12-23 14:27 UTC (the held-code figure);
       the 10 us ramp of ``benches/startup.sp``.
