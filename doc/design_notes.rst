Design notes
============

These are the failures we met while building the filter and drawing its
first section, each with its cause and the fix. Figures come from ngspice
at the corner named, through ``signoff sim``, on the schematic unless the
extracted section or another run is named.

Budget point
------------

The first cut landed near the plan's budget point. The table gives the
plan's budget and the first cut's figure, with the run that made it. The
changes since then (3.2 % more core current, 20 fixed trim units, the
replica and vcm changes) are in the sections below, and the README gives
the figures of the drawn section.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Budget
     - First cut
     - Run
   * - Output node capacitance
     - 16 pF
     - 14.0 pF of MIM at code 11 plus about 2.0 pF of gates, drains, wire
       and output load
     - fc bench at tt, code 11 and codes 0 and 31
   * - Unit Gm
     - 50 uS
     - 51.2 uS at tt (43.8 to 60.9 uS over the corners)
     - ``make transconductor``
   * - Unit current
     - 25 uA per side
     - 26.5 uA per side at tt, 53 uA in the tail
     - operating point of the tone deck at tt
   * - Excess noise factor
     - 2 or less
     - 2.04 at every corner
     - ``make transconductor``
   * - Supply power at tt
     - 1.77 mW
     - 1.89 mW
     - tone bench at tt
   * - Unit IM3 at -20 C
     - -58 dBc
     - -60.2 dBc at ss_cold
     - ``make transconductor``

The bias core's current went up by 10 % to buy IM3 at ss_cold (see below), and the
CMFB went down to its 10 uA budget to pay for part of it. The noise factor
sits 2 % over its budget, and the filter's noise is 73.7 uVrms at ss_hot
against the 80 uVrms limit.

Operating point
---------------

pfet threshold near 1.2 V
   The first CMFB put the differential-difference pairs' drains straight on the
   vcmfb diode. The kit's pfet_01v8 needs a source-gate voltage of 1.16 V at
   tt and 1.25 V at ss -20 C for a few microamps, so with the 0.25 V drop
   of the source resistor the diode sat at 0.1 to 0.3 V. That is below the
   pairs' sources. The CMFB now folds its error current through MPB, MNA and
   MNB onto a degenerated diode (MPD with RD), so vcmfb can sit low. The
   dummy diode MPX gives the output-side drains the same voltage as the
   vcm-side drains, which removed a systematic offset.

Input pair Vgs above the plan
   At W/L = 40 the pair needed 0.72 V at tt and 0.76 V at ss -20 C with its
   source at 0.25 V, against 0.64 V in the plan. That left no room for the
   tail at 1.62 V. The pair is now W = 320 um, L = 0.5 um in weak inversion,
   with Vgs of 0.61 V at tt and 0.66 V at ss -20 C. The tail sits near
   0.2 V at every corner.

Complex section latched at its operating point
   A single section settled with the I outputs at 0.35 V and the Q outputs at
   1.65 V. Low I outputs cut off the Q integrator's coupling units, and the
   CMFB could not pull the I outputs up, because its tails carried 2.7 uA
   where 5 uA was meant. With the controlled loads sized for 30 % of the load
   current and the tails corrected, the section comes up at vcm. The startup
   bench now runs the whole filter from a supply ramp at every corner.

Start-up pfet outside the model's bins
   The weak pull-up of the start-up circuit (W = 0.42 um, L = 20 um) stopped
   the transient at ss -20 C with a BSIM fatal error (negative Pclm). L = 8 um
   has a valid bin.

Bias latched at low current
   At ss_cold the first start-up device MS2 tied pd to vbn and held the core at
   a state with vbn = 0.52 V and 15 uA in the whole filter. MS3 could not pull
   the start-up node down at that vbn. MS2 now pulls pd towards vss, which
   leaves no such state.

IM3 at ss_cold
--------------

In the first cut's whole signoff run the im3 bench read -40.2 dBc at
ss_cold against the -40 dBc limit (-43.9 at tt, -45.3 at ss_hot). The
attempts below were single im3 transients at code 5 on the circuit of the
time. A DC sweep of one unit at ss_cold gives -59 dBc, and the
filter adds about 19 dB, close to the plan's 17.4 dB. For a degenerated
weak-inversion pair the unit's IM3 is close to nUT A^2 / (2 (Id/Gm)^3). That
formula matched the swept unit within 0.1 dB, and it leaves only Id/Gm and the
bias's temperature law as levers. Deeper weak inversion (W = 160 to 320 um)
and a body tie to the source changed the unit by under 0.3 dB at fixed Gm.

Attempt 1
   The CMFB was cut to its 10 uA budget and the bias core went from 5 to
   5.5 uA, which took the units from 23.8 to 26.5 uA per side at tt.
   ss_cold went from -39.9 to -40.5 dBc at code 5. The supply is 1.89 mW at
   tt, so little power is left for more.

Attempt 2
   We mixed a Vgs/R current into the tail reference, to flatten the PTAT
   current of the constant-gm core over temperature. It failed at ss -20 C,
   1.62 V, because the loop stacks a pfet Vsg (1.2 V) on an nfet Vgs
   (0.4 to 0.6 V) and drove its cascode into triode. The tail current fell to
   40 uA and IM3 got worse (-39.8 dBc). The branch was removed.

Attempt 3
   The bias core current went up 3.2 % (RB from 64.5 to 62.5 um). At
   ss_cold IM3 went from -40.2 to -40.67 dBc, and the supply rose from 1.89
   to 1.957 mW at tt. More current cannot buy the last 0.3 dB alone. With
   a degeneration loop gain of 5.6, Gm rises by a sixth of a current step,
   so each 1 % of current buys about 0.15 dB and costs 0.02 mW, and 1 dB
   would take the supply to 2.02 mW. The CMFB's current cannot move to the
   units either, because its first stage already limits the common-mode
   accuracy (see below).

The margin came from the common-mode work below, which moved the
replica MPR to L = 1 um and lowered vcm: IM3 at ss_cold read -42.05 dBc
on the schematic (-45.1 at ss_hot, -45.9 at tt, -44.4 at ff_cold) and
-41.81 dBc on the extracted section. That is the 1 dB of margin the review
asked for. With the shorter RF that came after (see Headroom at
ss_hot_low), the whole signoff run of 2026-12-21 reads -42.10 dBc at
ss_cold on the extracted section (-45.97 at tt, -46.77 at ss_hot, -44.48
at ff_cold, -42.72 at ss_hot_low).

Output common mode
------------------

The start-up bench now checks every output common mode against vcm. On the
schematic the outputs sat 45 mV below vcm at ss_cold and 57 mV below at
the crossing ss_cold_low (res and cap low), against a 50 mV window. The
error followed the process corner (ss -45 to -57 mV, tt -17 mV, ff 0 mV)
and hardly the resistors.

The fixed loads MF run at a source-drain voltage of 0.3 to 0.5 V, while
their diode replica MPR in bias_gen sits near 0.9 V. At L = 0.5 um the
kit's pfet has enough DIBL that the replica needs less gate drive at its
large source-drain voltage than MF needs at its small one, so MF carries
less than the mirror ratio, most in ss. The CMFB makes up the difference
through MC, and it can only do so by unbalancing its
differential-difference pairs, which takes tens of millivolts of error.

Three changes did not work. Wider pairs (W from 2 to 8 um) took the error
from 57 to 47 mV and cost 7 degrees of cmfb margin at ff_cold. A 1.5 times
larger pair tail, with MPD and RD scaled to keep vcmfb, changed nothing,
because the vcmfb swing per millivolt of error stayed the same. RR from 105
to 120 um gave MF a larger share and centred the error (-22 to +32 mV),
but it pushed the loads towards triode at ss_hot, where IM3 fell to -37.3
dBc.

The fix has two parts, both in bias_gen. MPR went to L = 1 um at the same
W/L (W = 22.86 um), which takes most of the DIBL out of the replica and
centres the error. RV went from 330 to 300 um, which lowers vcm by 35 to 50
mV (now 0.99 to 1.10 V over the corners and crossings) and gives the loads
their headroom back at ss_hot. On the extracted section the error came to
-23 to +32 mV at the four corners and the four crossings (startup bench),
and -17 to +36 mV after the shorter RF below.
Moving MF to L = 1 um as well was tried and undone, because it took IM3 at
ss_cold back to -40.4 dBc.

One trap cost a round of runs here. ``--schematic`` takes the section's
schematic from ``build/layout/complex_section.spice``, which only ``make
layout`` rebuilds, so a leaf cell changed after the last ``make layout`` is
not what ``signoff sim`` runs. Every make target that simulates the
section (test, typ, headroom, crossings) now depends on ``layout``, and by
hand we rebuild with ``make netlists layout`` before a bench.

Common mode at the fast, hot crossing
   At ff, 1.98 V, 85 C with high resistors and capacitors, section 1's
   outputs sat 50.8 mV above vcm and sections 2 and 3 48.7 mV above, so the
   start-up judgement failed (90 us). The 2.1 mV between the sections is
   the mixer's 1.0 V input common mode, 39 mV below vcm: section 1's input
   units then have 70 mV less on their tails (0.23 against 0.30 V), carry
   1.4 % less current, and the cmfb must cut MC a little further. The
   48.7 mV that every section shares is the cmfb's limited accuracy seen
   before. MF and MC take the tail current between them, MC carries about
   a fifth, and the cmfb sets MC at three times its own tail current when
   the error is zero. At this crossing MF took 41 % of the tail against 39
   % at tt, so MC had to fall to 61 % of its zero-error value, which the
   differential-difference pairs only give with about 50 mV of error
   (operating point of the schematic, ``signoff sim --schematic``).

   The error follows the process and the supply: at RR 90 um it read
   -17 mV at ss_cold_low, +21 mV at tt and +51 mV at ff_hot_high, and +9
   against +30 mV at tt between 1.62 and 1.98 V. MF at L = 0.5 um sees a
   source-drain voltage that grows with the supply, while its diode
   replica does not. A longer RR gives MF a larger share and moved every
   corner up (RR 96 um: +70 mV at ff_hot_high); MPR at L = 0.75 um moved
   every corner down by about 12 mV and left the spread as it was. RR was
   then set to 84 um, which centred the spread: -32 mV at ss_cold_low and +33 mV
   at ff_hot_high, within 40 mV at the five corners and the five
   crossings (startup bench on the extracted section, run of 2026-12-22
   before the array was redrawn). It cost IM3 margin at ss_cold (-41.4
   against -42.1 dBc), where the outputs then sat 26 mV low, and gave it
   back at ss_hot_low (-45.3 against -42.7 dBc). The start-up bench prints
   the largest error as cm_error_mv, and the row output_cm holds it at 40
   mV at every corner. MPR and RR have since given way to the servo in
   bias_gen (see Output common mode under mismatch).

Output common mode under mismatch
---------------------------------

The output_cm and startup rows ran without mismatch. On the ten fixed-seed
samples the start-up bench read 62.9 mV at ss_cold (sample 2, section 2's
Q output, which the judgement then took as not started), 46.9 mV at
ff_cold and 33.5 mV at tt, and 25.5 mV at ss_cold without mismatch
(extracted section, ``signoff sim ... startup --samples 10``, 2026-12-22).

Each integrator's error splits into a part that all six share in a sample
and a part of its own. At tt the shared part spread from -2 to +30 mV over
the samples and the own part reached 20 mV. Both come from the same
mechanism. The cmfb can only move MC's current by unbalancing its
differential-difference pairs, and in weak inversion each 10 % that the
fold current moves from its balanced value costs about 7 mV. The shared
part was the split between MF and MC that bias_gen's diode replica
(MN3 into MPR) set. MN3's drain sat at vbp (0.26 V at ss_cold, 0.59 V at
ff_cold) while the units' tails sit near 0.3 V, so the replica's current
moved against the tails by about 4 % over the corners, and bias_gen's own
mismatch moved it as much again. At ss_cold MNB's drain (vcmfb, 0.22 V)
sat at the edge where DIBL took another 7 % off the fold. The own part
came mostly from the fold's mirrors: on one sample at ss_cold MPB/MPA read
0.956 in one integrator and 1.094 in another (operating points of the
schematic).

The attempts, each on ten samples of the startup bench on the schematic
unless named:

1. Input pairs at W = 8, L = 4 um alone. The worst stayed at 54 mV at
   ss_cold, and the own part shrank by a fifth at tt.
2. A servo sets vbp so that the drain of a replica of a fifth of a unit's
   half sits at vcm, with its MC at cref, the cmfb's output at balance
   from a copy of the cmfb's output chain. The error without mismatch
   went to -14 to -30 mV. The replica's tail (6 um fingers) carried 2.2 %
   less per width than MT's 10 um fingers, and one long resistor in place
   of the unit's segments read a different head resistance.
3. The replica at a third of a unit's half, on one tail finger of MT and
   with every resistor in the unit's own segments. Without mismatch the
   error read -5 to +3 mV at the four corners, and the worst of ten 42.8
   mV (ss_cold).
4. The cmfb at the sizes below, MPD at one finger of MC so that the loads
   mirror it 2:1, and MNA/MNB at W = 24, L = 2 um. The worst of ten was
   30.3 mV at ss_cold on the schematic, and on the extracted section
   34.8 mV at ss_cold, 30.1 at ss_hot, 28.5 at ff_cold and 26.6 at tt
   (``signoff run`` of 2026-12-22 ended 19:58 UTC, and the same in
   ``make test``). Without MNA/MNB the same
   design read 45.5 mV at ss_cold there, two samples over 40 mV.

With the 2:1 mirror the loads' fixed part took about 80 % of the tail, and
IM3 at ss_hot_low fell to -38.1 dBc on the extracted section (``signoff
run`` of 2026-12-22 18:37 UTC), because MF's larger current left it 58 mV
of headroom (headroom bench, schematic). A 3:1 mirror
gave the headroom back (-42.7 dBc on the schematic) but the worst of ten
went to 44.6 mV at ss_cold and the cmfb's margin to 57 degrees at
ff_cold, schematic. RF at 20 um in place of 25 um frees the same headroom
at the 2:1 mirror: 121 mV, and IM3 -46.1 dBc there on the schematic. It
cost 1.8 uVrms of noise at ss_hot on the extracted section (76.7 against
74.9 uVrms).

The design now:

.. list-table::
   :header-rows: 1

   * - Part
     - Size
     - Reason
   * - cmfb pairs MA1, MA2, MB1, MB2
     - W = 4, L = 2 um
     - W = 8, L = 4 um bought nothing on the samples
   * - pmos mirror MPA, MPX, MPB
     - W = 16, L = 2 um
     - the mirror's ratio set most of each integrator's own error
   * - fold MNA, MNB
     - W = 24, L = 2 um
     - matching, and less DIBL at MNB's 0.3 V drain at ss_cold
   * - MPD and RD
     - W = 8, L = 0.5 um, 6 x 23.2 um
     - one finger of MC and twice RC, so the loads mirror it 2:1
   * - replica of a unit's third half (MN3, RR1, MR1, MRF, RRF, MRC, RRC)
     - MN3 W = 10, L = 1 um, resistors in the unit's segments
     - tracks MT and the loads at every corner
   * - copy of the cmfb's output chain (MRT to MRD)
     - the cmfb's own sizes
     - cref is the cmfb's output at balance, with MNB's loss copied
   * - servo amplifier (MOT to MON2)
     - tail W = 3, L = 2 um, about 1.8 uA
     - symmetric, so vbp can reach 0.2 V at ss_cold
   * - RX from the replica's drain to vcm
     - 215 um of 0.35 um
     - about 200 kohm, the loop's second pole above its crossing

The servo's loop margin reads 72 to 81 degrees at the five corners (row
servo_pm, the servo bench breaks the loop at the amplifier's output), the
cmfb's 62.2 degrees at ff_cold, and the supply 1.97 mW at tt against 1.94
mW before. At ss_cold the outputs now sit 5 mV below vcm in place of 26
mV, and IM3 there reads -42.8 against -41.7 dBc. The stretch dynamic
range row is met at the five corners of the sign-off run, 60.13 dB at
ss_cold (it missed by 0.23 dB before), and misses by 0.08 dB at the
crossing ff_cold_high.

Rows output_cm_mismatch and startup_mismatch hold the ten samples at the
four corners. At ff, 1.98 V, 85 C with high passives the samples are in
``crossings.rst``.

Stretch IRR rows after the change
   Resizing MNA/MNB left every trim code and phase at ss_cold where they
   were and moved the worst of ten from 30.07 to 29.43 dB (sample 2,
   ``signoff run`` of 2026-12-22 ended 19:23 and 19:58 UTC, extracted
   section). The
   kit's mismatch model draws per bin, so new sizes reorder the draws of
   every device after them, and a sample is a different part. Taken over
   both draws the stretch row sits within a few tenths of a dB of 30 dB
   at every corner, and we print it as its run reads.

Headroom at ss_hot_low
----------------------

At the crossing of slow transistors with low resistors and capacitors, at
85 C and 1.62 V, ``make crossings`` read IM3 at -38.4 dBc on the extracted
section. The constant-gm core runs 17 % more current with low resistors,
which raises every Vgs and vcm (1.10 V), and ``make headroom`` gave the
fixed loads 61 mV and the units' tails 59 mV above saturation, against
output swings near 75 mV. Moving vcm would only trade one end for the
other. RF went from 29.2 to 25 um, and the replica's RR from 105 to 90 um
to keep the loads' share, which frees about 40 mV of the loads' 0.3 V
source drop. IM3 there is now -42.7 dBc, at a cost of 0.9 uVrms of noise
at ss_hot (74.5 against 73.6 uVrms). The crossing is now a corner of every
row in ``signoff/invif.toml``.

Layout
------

The section is drawn by ``layout/complex_section.tcl`` from three leaf
tiles: the transconductor unit (44.5 um wide), the cmfb with RL, and the
capacitor array. Three units abut in a row, so their metal2 straps join.
The cmfb tile sits 16 um beyond the row, and the gap carries the output
risers. The Q row is the I row mirrored about a channel of eight metal2
tracks, which carries the section inputs and the cross-coupled outputs.
The array lies to the right, with its output pins facing the channel.

Tiles that did not abut
   The cmfb tile's vdd strap lies at the height of the units' vcmfb and
   vbp straps, so abutting them would have shorted three nets. The tile
   now sits beyond a gap, with explicit bridges for vss, vbn, outp and
   outn, and a metal3 drop for vdd.

Resistor implant slivers
   KLayout's DRC found 35 rpm.1a violations (0.33 um wide rpm) in the
   units' resistor banks of the section, though each tile alone was clean.
   Magic merges the implant of neighbouring resistors only against the top
   cell it writes, so in a deeper hierarchy the merge broke into slivers.
   The section is now written as a flat copy.

Every finger a device
   signoff's extraction gives each finger its own transistor. The
   operating point of one section with its load (the section bench's deck
   at tt, run by hand with ngspice's ``rusage``) then took 1555 Newton
   iterations on 4035 equations, against 270 on 1199 for the schematic,
   and one nominal section bench at tt ran 5 min 20 s against 10 s.
   ``layout/fingers.tcl`` therefore regroups Magic's per-finger
   extraction (``ext2spice merge none``) into the schematic's finger
   groups: fingers of the same model, gate, body, length and width
   between the same two diffusion nets, in either order, become one
   device with W summed and nf equal to the count. signoff takes that
   netlist through its ``extracted`` key after matching it to the
   schematic. The nominal section bench at tt now runs in about 21 s on
   two cores, and the operating point takes 825 iterations on 1375
   equations.

Junction area moved by the merge
   The first regrouping started from ``ext2spice merge conservative``,
   which writes one finger's ad and as times M. Multiplied by the count,
   that moved junction area between nets and lost the end fingers: the
   four output nodes had 182, 223, 176 and 223 um2 of drain and source
   area against 214 each, and 69.6 um2 was dropped in all. Each finger's
   ad, as, pd and ps are now summed onto the net that finger touches, so
   a finger that is turned round adds its drain area to the group's
   source. ``fingers.tcl`` compares the per-net totals of its input and
   its output (junction area and perimeter, finger count, width on each
   terminal, resistor length, MIM area and every capacitor) and fails on
   any difference. We compared the same totals, once, with signoff's own
   per-finger extraction of the section (``signoff extract`` on a scratch
   configuration without the ``extracted`` key, nets matched through the
   device numbers): area, perimeter, finger count, W and capacitance
   agree on all 140 nets, and each output node has 214.02 um2. The fix
   moved the section bench at ss_hot from 10.011 to 10.021 dB and the
   filter's least IRR at ss_hot from 29.50 to 29.52 dB (``signoff sim``
   runs on the old array).

Capacitance that the trim must cover
   An off bank unit still couples to its node through its bottom plate's
   capacitance to the substrate and the wiring, and the top-plate wiring
   adds to the node. The first extraction put about 0.65 pF of non-MIM
   capacitance on each node (``signoff extract`` of the array alone), and
   the trim code at tt fell from 11 to 8. With 24 fixed units no code
   crossed zero at ss_hot. The array now has 20 fixed units per node, and
   two mirrored pairs of each node's slots are dummies. The codes are 3 at
   ss_hot, 4 at ss_cold, 12 at tt and 26 at ff_cold, with a reach of
   9.9 % at ss_hot and 6.9 % at ff_cold on the extracted section (fc
   bench, ``signoff sim``).

MIM top plate coverage
   At the generator's default, Magic's extraction puts 18 fF between each
   unit's metal4 top plate and its metal3 bottom plate, on top of the MIM
   model, and over 100 fF between neighbouring I and Q nodes. The units
   are drawn with ``ccov 20`` (a fifth of the plate contacted), which
   gives 5.2 fF per unit and 26 to 40 fF from I to Q (106 and 119 fF at
   the default).

Array without I/Q coupling
   Every row of the first array held I and Q of the same sign (ioutp
   with qoutp, or ioutn with qoutn) over shared bank tracks, so the
   bottom-plate tracks of banks that are switched off coupled I+ to Q+ and
   I- to Q-. ``layout/coupling.tcl`` reads the extraction, grounds the
   bank nets of the bits that are on, eliminates the floating ones from
   the capacitance matrix, and prints (C(I+,Q+) + C(I-,Q-) - C(I+,Q-) -
   C(I-,Q+))/2 at the outputs. The first array read 245, 205, 100 and 21
   fF at codes 0, 3, 12 and 31. Rows now hold one path's p and n, and each
   Q row repeats an I row letter for letter or with p and n swapped, so
   the two paths have equal track lengths and equal neighbours. The bank
   tracks are indexed by parity, the metal4 buses alternate between rows
   so that I-to-Q pairs of either sign balance, and metal5 vss shields
   separate the I and Q trunks and the bank merge lines. The new array
   reads 4.99, 4.95, 3.49 and 2.83 fF. All four nodes have the same
   second moments about the centre (14.52 and 20.49 pitch^2 in x and y),
   where the p nodes had 24.3 against 16.5 and 15.6 for the n nodes.
   A first map with separate I and Q arrangements read 1 to 2 fF but left
   the Q nodes 70 to 90 fF heavier than I at codes 0 to 7, because the Q
   bank tracks were longer. A Q-over-I excess of 17 to 40 fF remains (0.1
   to 0.4 %). The p and n bank nets now share rows and tracks, which adds
   off-state capacitance at code 0, and trim reach at ss_hot fell from 9.6
   to 8.0 %, more than the one point expected.

RL in segments
   RL is drawn as four straight segments in the cmfb tile. Each segment
   brings its own contact heads, so four segments of 22.5 um read 21.84
   kohm against 21.01 kohm for one 90 um resistor (an ngspice operating
   point of both at tt), and the passband gain rose by 1 dB over three
   sections in the whole signoff run. The integrator now has four segments
   of 21.6 um in its netlist too, which come to 21.0 kohm.

Stale cells
   Magic's ``load`` takes a ``.mag`` of the same name from the working
   folder if there is one. A planted fault rebuilt in a copy of the project
   drew its wiring on top of the old cells and shorted qoutn to qoutp.
   Magic now runs in an empty folder, and the section's cells are cleared
   after loading.

Leaf tiles
   Drawing the tiles met three small faults, each fixed in its script.
   Metal1 over a tap row's contacts was only as long as the contacts,
   which Magic flags as met1.4, so the tap rows now carry 0.06 um more
   metal1 on every side. A generator cell drawn without one gate-pad row
   is re-centred by 0.18 um, so every transistor keeps both rows and is
   placed by its centre. Magic did not count a plate's metal3 inside the
   generated cell as covering a via2 drawn in the array cell (896 met3.4
   errors), so each via2 there has a metal3 pad of its own.

Image response of the drawn section
   The trimmed response at tt on the extracted section shows a shoulder in
   the image near 2 MHz that the schematic did not have (``make typ``:
   35.9 dB at 2 MHz and 30.6 dB at least, against 37.3 and 31.1 dB on the
   schematic). The model traced it to the trim banks' bottom-plate tracks
   (see Model, I and Q coupled in the array).

Saturation margins
------------------

``make headroom`` prints the least drain-source voltage above saturation
(Vds less Vdsat from the BSIM model) in each group of devices, over all
six integrators, at code 12 on the schematic. At the sign-off corners on
2026-12-21:

.. list-table::
   :header-rows: 1

   * - Group
     - Least margin
     - Where
   * - cmfb differential-difference pairs
     - 120 mV
     - ss_cold
   * - vcmfb mirror (MNA, MNB, MPD)
     - 206 mV
     - ss_cold
   * - tails (cmfb and units)
     - 91 mV
     - ss_hot
   * - fixed and controlled loads
     - 148 mV
     - ss_hot

The crossings go lower, down to 59 mV on the units' tails and 94 mV on the
loads at ss_hot_low (``doc/crossings.rst``).

Run time
--------

The whole ``make signoff`` (both configurations, with the planted faults)
took 18 min 34 s on 8 cores (119 min of CPU) on 2026-12-21. The filter's
rows took 12 min 19 s of that and the section's 3 min 52 s. The first cut
took 3 min 43 s. The extracted section brings its wiring capacitance and
more nodes (1375 equations for one section and its load, against 1199 on
the schematic), and the filter now holds every row at a fifth corner.
One ``make crossings`` run, before RF was shortened, took 7 min 9 s.

With the array redrawn and the rows at 2 pF, the output common mode and
model_band added, the whole ``make test`` (four configurations, two of
them open with nothing drawn) took 11 min 11 s on 8 cores on 2026-12-22.
The filter's rows took 6 min 36 s of that, its planted faults 1 min 52 s
and the section's rows 1 min 52 s. ``make crossings`` at five crossings
took 3 min 53 s, and ``make model-sweep`` 6 min 53 s, partly beside the
crossings.

With the rows that take the start-up bench's ten samples at four corners,
the stretch row's ten samples at ss_hot_low and the servo bench, the
whole ``make test`` took 16 min 15 s on 8 cores on 2026-12-22 (104 min of
CPU), and the filter's own ``signoff run`` 12 min 40 s. ``make
crossings`` took 9 min 5 s and ``make model-sweep`` 9 min 48 s, run side
by side.
The whole ``.ci/run`` on a clean clone at commit f87be84, with an empty
HOME, took 19 min 49 s on 8 cores (125 min of CPU) on 2026-12-22.

With the wake bench at the five corners and on ten samples at ss_cold,
and its planted fault, the whole ``.ci/run`` on a clean clone at commit
241bd91, with an empty HOME, took 20 min 34 s on 8 cores (128 min of CPU)
on 2026-12-23. The filter's rows took 13 min 13 s of that and its planted
faults 3 min 57 s. The wake deck's first cut ran 200 us at a step of at
most 5 ns and took 3 min 23 s at ss_cold on a busy machine; at 20 ns the
same 200 us took 49 s alone, and the deck now runs 150 us at 20 ns. ``make crossings``, with the wake bench and beside ``make
test``, took 26 min 7 s.

The whole ``.ci/run`` on a clean clone at commit 3fd70fe, with an empty
HOME, took 51 min 2 s on 8 cores (323 min of CPU) on 2026-12-23, with
the same benches, decks and corners as at 241bd91; only documents and one
row's description changed in between, and every figure of the datasheet's
rows table came out as in the sign-off run that ended 00:32 UTC. Each
ngspice run kept one thread (``set num_threads=1`` in its deck). The cause
of the longer time was not found.



Benches
-------

Transient inputs at 0 V
   A source written as ``dc 1.0 sin(0 ...)`` takes the sine's offset in a
   transient, so the tone bench drove the inputs at 0 V. The first section's
   input unit was off and the tone came through at -39 dB. Every sine now
   carries the 1.0 V bias in its offset.

Data files in the project root
   ngspice's ``wrdata`` writes to its working directory, and the first irr
   runs left ``trim_*.txt`` in the project root. The benches now run ngspice
   from their run folder.

Rows at a load in the datasheet table
   ``make datasheet`` stopped at the first row run at a load value
   (``tt cload=2p`` in values.csv), because its reader knew only corners
   and samples. It now reads the parameters after the corner, finds their
   run folders through one helper that the plot script shares, and the
   table gains a column that says which corners and samples each row
   covers.

Section row at tt alone
   The locked row section_irr takes ten mismatch samples and names no
   corners, and signoff then runs its samples at tt alone. The section's
   configuration has a row of its own, section_irr_corners, with the same
   bound at all four corners.

Bias listed without a layout
   The section's configuration first listed bias_gen with no layout, for
   its bench. signoff then judged section_irr as met on the schematic
   only, which fails a configuration of kind analog. The section bench
   now includes bias_gen's schematic netlist itself, so the drawn section
   is the only listed cell.

Start-up bench passed a dead bias
   The bench took each band around the value at the stop, so a bias that
   never started (0 uA, flat outputs, zero differential outputs) read 0 us.
   It now judges the final state against the bias design: the supply
   current within 25 % of the current designed at the corner, every output
   common mode within 50 mV of vcm, and vcm from 0.90 to 1.20 V. The
   designed current is 1.04 mA at 27 C with nominal resistors, scaled by
   T/R, because the constant-gm core holds kT/(qR). The runs read from 4 %
   below to 12 % above it over the corners and crossings (startup bench on
   the extracted section). A dead bias now reads 90 us.

Trim range
----------

In the first cut the non-MIM load on an output node came out near 2.0 pF
with the 1 pF output load, close to the 1.5 pF plus load that the plan
counted. The trim picked code 2 at ss_hot, 3 at ss_cold, 11 at tt and 25
at ff_cold, with a reach of 5.7 % at ss_hot and 10.3 % at ff_cold. The
drawn array changed that (see Layout).

Trim rule
   The specification picks the code whose I-path phase at 2 MHz is
   nearest zero, which is defined for every part. ``trim/trim.tcl``
   failed where no code crossed zero, the fc bench then took the end
   nearest 2 MHz, and the datasheet said the procedure fails: three rules
   for one pick. ``trim::choose`` now returns the nearest code in every
   case, with a flag that says whether the sweep crossed zero. Because a
   sweep of three sections spans more than a turn, it tries the unwrapped
   sweep as measured and one turn either way, and keeps the turn that
   crosses zero, or else the one nearest zero. The fc bench prints the
   flag (trim_crossed), and the fc, irr and tone benches print the picked
   code's phase (trim_phase_deg) beside their figures. A part that no code
   centres reads a negative fc_reach.

Output load
   The outputs are the last integrator's nodes, so a load there is
   trimmed out with the array and eats trim reach. With the array of the
   time, ss_hot kept 9.6 % of reach at 1 pF, 6.5 % at 2 pF and 3.7 % at
   3 pF (fc bench at ss_hot, ``--at cload=1p,2p,3p``). The datasheet
   allows 2 pF per output, and the rows fc_reach_2pf, irr_2pf and
   passband_gain_2pf hold that load at every corner through the benches'
   ``cload`` parameter. The 1 pF rows are unchanged.

Model
-----

The model bench takes every parameter in place, from the three extracted
sections with all twelve outputs held at vcm. One run per driven pair
gives a column of the sections' admittance matrix at 2 MHz, so each
unit's transfer comes with the load it really sees. The figures below are
from runs of 2026-12-22 on the extracted section, except the lone unit,
which is its schematic.

Lone unit's excess phase
   The first parameters came from one transconductor on its own
   (schematic, outputs held). It read 51.3 uS with 0.60 degrees of lag at
   tt, and the model then read 37.96 dB of IRR at 2 MHz against 35.87 dB
   on the transistors, 2.1 dB off and outside the model row. Most of that
   lag is the pair's gate-drain capacitance feeding the input to the
   output. In a section the other integrator's coupling units carry the
   same capacitance back the other way, with the crossing's sign, so the
   two nearly cancel. In place the coupling pairs read 0.36 degrees of lag
   on I and 0.34 of lead on Q at tt, and the model lands 0.04 dB from the
   transistors (model bench at tt).

Leading units
   The testbench first refused a negative excess phase. Q's coupling pair
   leads in place (see below), so the range is now -45 to 45 degrees, and
   ``tests/model.test`` compares a cascade with leading units against the
   closed form. That test also showed the held input's jump in dy/dt: the
   next section's input units took dy/dt from one side of the step, and
   the cascade's image phasor came out 0.3 % off. dy/dt is now the mean of
   its two sides, and the image phasor is within 0.001 %.

I and Q coupled in the array
   With the in-place parameters, I's coupling pair lags and Q's leads by
   about the same angle. That is a reciprocal coupling between the I and Q
   nodes of the same sign, which the complex section turns into image. It
   grows as the code falls (0.35 degrees either way at code 12 at tt, 0.76
   and 0.93 at code 3 at ss_hot, 0.1 to 0.2 at codes 24 and 26), so it
   lives on the bottom plates of banks that are switched off. The
   extracted section shows why. Each row of the array holds an I node and
   the Q node of the same sign, and each bank's bottom-plate track runs
   under the row's other units to the merge line. Bank tracks of ioutp and
   qoutp couple by 224 fF, and those of ioutn and qoutn by 218 fF, against
   42 and 16 fF between nodes of opposite sign. Taking those 208
   capacitors (692 fF) out of a copy of the extraction raised the
   transistors' least IRR at ss_hot from 29.50 to 30.19 dB, and that of
   sample 9 from 28.60 to 29.82 dB (irr bench at ss_hot through
   ``signoff sim``). With I's and Q's coupling phases set to their mean,
   the model gains 1.3 dB at ss_hot, 1.0 dB at ss_cold and 0.5 dB at tt.
   The fix was for the next layout pass: rows that pair a node with its
   own complement, or the bank tracks shielded from the plates above
   them. The array was redrawn that way afterwards (see Array without
   I/Q coupling and Stretch IRR row).

Stretch row under mismatch
   Without mismatch the transistors read 29.50 dB at ss_hot, below the
   30 dB of the stretch row, so no sizing against unit mismatch can meet
   it there. On the worst sample (ss_hot, sample 9) the sweep sets one
   group back to its nominal value at a time. The cost is spread: the
   first section's I coupling pair gives back 0.56 dB, Q's input unit
   0.33 dB and the second section's I input unit 0.30 dB, and some groups
   offset others (``doc/model_sweep.rst``). The model on that sample's own
   parameters reads 28.57 dB against 28.60 dB on the transistors, because
   the bench's deck draws the same mismatch as the irr bench's. We did not
   resize the units then, since the array coupling above was worth more
   (see Stretch IRR row for what followed).

Model row over the band
   The locked model row compares IRR at 2 MHz, where each unit's phase is
   fitted, so it agrees mostly by construction: with every lag turned into
   a lead it still read 0.099 dB. The model bench now also runs the model
   at the 101 points from 1.5 to 2.5 MHz where the transistors' irr runs
   are taken (the testbench fits each phasor by least squares, so a tone
   can sit between whole time steps), and the row model_band holds the
   difference at 0.3 dB at tt and ss_hot. The admittance arithmetic moved
   into ``lib/model.tcl``, where a deck of ideal units with planted lags,
   leads and loads checks it. The first form of the row compared the
   least IRR of I and of Q. On the array that coupled I to Q, the flipped
   sign made the model's I and Q trade places (1.31 dB at tt, 2.84 dB at
   ss_hot), but once the array was redrawn the coupling pairs' phases fell
   to 0.03 to 0.18 degrees, and the flipped model read 0.09 dB at ss_hot
   against 0.15 dB for the true one. The least values hide a curve that
   moves sideways, so the row now takes the largest difference at any of
   the 101 points, I and Q apart, which also bounds the difference of the
   least values. It reads 0.21 dB at tt and 0.24 dB at ss_hot, and 0.34
   and 0.60 dB with the flipped sign (``signoff sim`` of the model bench,
   with and without ``tests/faults/model_lead.patch``).

   The row holds tt and ss_hot. ``make model-sweep`` runs the model bench
   at all five corners, and in its run of 2026-12-22 the same difference
   read 0.303 dB at ss_cold, 0.146 at ff_cold and 0.259 at ss_hot_low, so
   the 0.3 dB bound did not hold at ss_cold. The sweep prints such a miss
   and goes on, since it needs only the parameters. With the servo in
   bias_gen the run of 2026-12-22 20:34 UTC reads 0.22, 0.21, 0.22, 0.19
   and 0.22 dB at tt, ss_hot, ss_cold, ff_cold and ss_hot_low.

Fault that moves the model
   A degeneration resistor drawn at the wrong length in both views passes
   LVS, so it was planted as such (``tests/faults/rdeg_length.patch``,
   first 24 um for 28.7 um, now 49.7 um for 59.2 um). The units are 15 %
   stronger (transconductor bench at ss_hot: 50.55 uS against 43.78 uS),
   and at ff_cold the centre sits above 2 MHz at every code. The trim
   search of the time then found no crossing and the fc bench stopped, so
   the row read no value, which a fault check does not count. The trim now
   returns the code nearest zero in every case and says whether the sweep
   crossed (see Trim rule). With the fault fc_reach reads -7.12 % at
   ff_cold, with code 31 and no crossing (``signoff sim`` of the fc bench
   on the resized resistors).
   The first version of the fault drew the short resistors in the tile
   alone. signoff refused the extraction as not the cell's (the sizes
   differ from the schematic), which is a crash and not a catch, so the
   patch now changes both views, as a wrong value in the cell's
   specification would.

Spreads taken about zero
   The first mismatch draws used each sample's departure from the nominal
   run. That counted two things that are not unit mismatch. A sample may
   trim to another code, which moves every node by a code step (3 %), and
   a sample's bias draw shifts every unit's Gm together (0.8 %), which the
   trim absorbs without unbalancing I and Q. The least draw then lay
   3.8 dB below the nominal model at tt, while the transistors' ten samples lost 0.4 dB. The sweep
   now compares each sample with the nominal parameters moved to its own
   code, and takes the spreads about each sample's mean: Gm 0.22 % for an
   input unit and 0.15 % for a coupling pair, node capacitance 0.70 %.
   The least of 100 draws at ss_hot (28.5 dB) then sits beside the
   transistors' worst sample (28.6 dB).

Node capacitance in two parts
   The sweep drew each node's cp and cn apart, each with the spread of
   both pooled (0.59 %). On the ten samples at ss_hot the two move in
   opposite senses and correlate at -0.999. In the sign of the admittance
   runs that is a current entering both nodes alike, a common part of
   0.53 % that the model never sees, since it takes only cp + cn. The
   differential part, which sets the pair's capacitance, spreads by only
   0.0135 %. The sweep now draws the two parts with their own spreads and
   the samples' correlation between them (0.15), from the same fixed seed
   and with the same two normal values per node, so every unit's draw is
   unchanged. We ran the former sweep.tcl and the new one on the run
   folders of ``make model-sweep`` of 2026-12-22 17:44 UTC. The least of
   100 draws went from 30.21 to 30.48 dB at tt, 29.54 to 29.75 dB at
   ss_hot, 29.78 to 30.25 dB at ss_cold, 29.87 to 30.46 dB at ff_cold and
   29.28 to 29.33 dB at ss_hot_low. At ss_hot 7 draws of 100 now lie
   below 30 dB, against 27 before.


Stretch IRR row
---------------

Three first-order sections whose poles are about 0.98 MHz wide give 31.2
dB at the lower band edge with I and Q identical and nothing coupling
them. That is the architecture's ceiling, and the stretch row leaves 1.2
dB of it for trim error, mismatch and coupling. The steps below were
worked on side by side, so each was measured against the design it
started from (irr bench through ``signoff sim`` on ten fixed-seed
samples, extracted section), and the last line has them all.

.. list-table::
   :header-rows: 1

   * - Design
     - ss_hot, no mismatch (dB)
     - ss_hot, worst of ten (dB)
     - Other corners, worst of ten (dB)
   * - First drawn section
     - 29.50
     - 28.60
     -
   * - Junction areas on their own nets
     - 29.52
     - 28.62
     -
   * - The same with RR at 84 um (output common mode)
     - 29.57
     - 28.70
     - tt 29.66, ss_cold 29.16, ff_cold 30.25
   * - First drawn section with the array redrawn
     - 30.33
     - 29.97
     -
   * - RR at 84 um with the resistors at four times the area
     - 28.97
     - 29.04
     - tt 30.05, ss_cold 29.17, ff_cold 30.71
   * - All of them
     - 30.41
     - 30.20
     - tt 30.67, ss_cold 30.20, ff_cold 30.80

The array carried the most, as the model had said. The resistors came
next. The kit's res_high_po mismatch goes as one over the square root of
its area, and the Gm spread of an input unit (0.22 %) and of a coupling
pair (0.15 %) matched what two 1.41 by 28.7 um resistors give, so R1 and
R2 are now 2.85 by 59.2 um, the same 6.9 kohm. On the schematic alone
that lifted the worst of ten samples at ss_hot from 29.76 to 29.98 dB. On
the old array with the new resistors, the worst samples rose by 0.34 dB
at ss_hot, 0.39 at tt and 0.47 at ff_cold, but ss_cold hardly moved
(29.16 against 29.17), because its worst sample is held back by the code
it trims to, not by mismatch. The resistors widened the unit tile from
41.6 to 44.5 um and cost 0.6 uVrms of noise at ss_hot and half a point of
trim reach, and no binding row lost its margin (tone, im3, noise, fc and
cmfb benches before and after).

Where the trim lands now sets most of what is left. One code step at
ss_hot moves the least IRR by about 0.6 dB: before the array was redrawn
ss_hot trimmed to code 3 at -3.7 degrees and read 29.57 dB, and with the
new resistors alone to code 2 at +4.4 degrees and read 28.97 dB. A finer
step would cost trim reach that the 2 pF load needs.

Where the trim lands
--------------------

The trim takes the code whose I-path phase at 2 MHz is nearest zero. Over
the codes in use the least IRR does not peak near that code. It is set at
1.5 MHz, and every code up lowers the centre and narrows the poles, which
both help the lower band edge. At ss_hot_low it rose by about 0.45 dB a
code all the way from 29.81 dB at code 22 to 33.39 dB at code 31 (1.77
MHz), so the optimum lies outside what the centre-frequency row allows.
What we can fix is the half step. A part whose phase crosses zero just
below the middle of two codes is trimmed to the lower one, half a step on
the worse side, and that was the worst sample at ss_hot_low (code 23 at
+2.64 degrees, 29.97 dB, against 30.46 dB at code 24).

One way to do that is to lead the input units by a little under half a
step at ss_hot_low, so the zero lands below the centre of the pole and
the pick seldom falls on the worse side. The input unit's excess phase
(0.46 degrees of lag at ss_hot_low in place, model bench) accounts for
about a fifth of a step. We tried it with the transconductor's sources
brought out as sp and sn and two crossed MIM capacitors across the input
unit's sources, which bypass a little of the degeneration at 2 MHz, drawn
over the input unit's pair. The coupling pairs left theirs open.

Two other places were tried first, on the irr bench's decks rerun with
ideal capacitors added to the netlist. A capacitor from each input to
the output of the same sign (40 fF) left the phase where it was (+3.06
against +3.05 degrees at code 23, ss_hot_low), because it loads the
output and the previous section's output as much as it leads. A
capacitor across every unit's sources, the coupling pairs included, cost
0.43 dB at the same code (30.32 against 30.75 dB, schematic, code 28),
because a leading coupling pair widens the pole.

The steps below were each drawn, extracted and run on the section of the time (before the servo in bias_gen). Each figure row gives
the pick as code and phase, then the least IRR at the code below, at the
pick and at the code above. Note that added devices change the order of
the mismatch draws, so sample N of one step is not the same part as
sample N of another, and the worst of ten moves by a few tenths of a dB
from that alone.

.. list-table::
   :header-rows: 1

   * - Lead capacitance across each input unit
     - None
     - 2 x 34 fF (4 x 4 um)
     - 2 x 86 fF (6.4 x 6.4 um)
     - 2 x 53 fF (5 x 5 um)
   * - Phase moved at 2 MHz, ss_hot_low
     - 0
     - +1.4 degrees
     - +3.4 degrees
     - +2.1 degrees
   * - ss_hot_low, no mismatch
     - 23 at +3.05: 29.81, 30.19, 30.70 dB
     - 24 at -2.27: 30.20, 30.70, 31.13 dB
     - 24 at -0.21: 30.20, 30.71, 31.13 dB
     - 24 at -1.52: 30.71 dB
   * - ss_hot_low, worst of ten
     - sample 4, 23 at +2.64: 29.61, 29.97, 30.46 dB
     - sample 9, 23 at +2.65: 29.57, 29.94, 30.44 dB
     - sample 3, 23 at +2.59: 29.90, 30.28, 30.79 dB
     - sample 9: 29.72 dB
   * - ss_hot, no mismatch
     - 2 at +0.90: 29.52, 30.41, 31.08 dB
     - 2 at +3.35: 29.53, 30.42, 31.09 dB
     - 3 at -2.13: 30.43, 31.10, 32.00 dB
     - 3 at -4.37: 31.10 dB
   * - ss_hot, worst of ten
     - sample 5, 2 at +2.85: 29.32, 30.20, 30.84 dB
     - sample 9, 2 at +1.32: 29.28, 30.16, 30.84 dB
     - sample 3, 2 at +2.32: 29.51, 30.39, 31.06 dB
     - sample 9: 29.92 dB
   * - fc_reach at ss_hot, ff_cold, ss_hot_low
     - 7.21, 6.88, 11.60 %
     - 7.15, 6.93, 11.64 %
     - 7.20, 6.93, 11.63 %
     - 7.16, 6.93, 11.64 %
   * - fc_reach_2pf at ss_hot
     - 4.39 %
     - 4.33 %
     - 4.38 %
     - 4.34 %
   * - Largest centre error at 1 pF, and at 2 pF
     - 0.96 % (tt), 1.20 % (ss_hot)
     - 1.44 % (ss_hot_low), 2.25 % (ss_hot), three corners run
     - 2.37 % (ss_hot), 3.21 % (ss_cold)
     - 2.40 % (ss_hot), 2.24 % (ss_hot)

The IRR figures come from ``signoff sim signoff/invif.toml irr --corner
ss_hot_low --samples 10 -j 2`` and the same at ss_hot, run on 2026-12-22
on the extracted section. The neighbours come from the same run's header
and netlist, with the irr bench's trim and IRR decks rerun at the code
below and above the pick. Reach and centre error come from ``signoff sim
signoff/invif.toml fc`` at the corners named, with the 2 pF runs that
the row fc_reach_2pf adds. The first column is the design before the lead
capacitors, and the last one was not swept at the neighbours.

The lead costs no reach, since it loads only the sources. It costs
centre-frequency margin instead, because the zero now sits below the
pole's centre, and the lead grows with the resistor and capacitor corners
(4.5 degrees at tt and 5.7 at ss_cold for 3.4 at ss_hot_low). At ss_hot
any lead past 3.6 degrees moves the pick from code 2 to code 3, 2.4 %
below 2 MHz. With 2 x 86 fF the worst of ten met the stretch row at
ss_hot_low (30.28 dB) and ss_hot (30.39 dB), and the other rows held (tone
at tt 37.19 dB and 1.94 mW, im3 at tt and ss_hot_low -45.28 and -45.50
dBc, noise 61.6 and 65.7 uVrms, model_band 0.20 and 0.25 dB), but the
largest centre error rose from 0.96 to 2.37 % at 1 pF, and with 2 pF on
each output ss_cold read 3.21 %, outside the 3 % that the datasheet's load
should keep.

We took the capacitors out again. They buy the stretch row a few tenths
of a dB, about what the order of the mismatch draws moves the worst of
ten by alone, and they pay for it with most of the binding centre row's
margin. A finer step near the codes in use would cut both the half-step
loss and the centre error, at a cost in reach that the 2 pF load needs,
and it was not tried. The benches now print the pick's phase
(trim_phase_deg) beside the IRR figures, so where a part lands is on
every record. The stretch row at ss_hot_low is printed as its run reads
(see Output common mode under mismatch for the run).

Power-down
----------

The pin pwdn reaches every branch through bias_gen alone (architecture,
Power-down): MXN pulls vbn to vss, MXP pulls the core's pfet gate line pd
to vdd, and the start-up pull-up MS1 takes pwdn on its gate while MXS
clamps su. The sections are unchanged. The estimated loads of
``netlist/invif.spice`` carry the decoupling budget that the wake allows,
9 pF on vbp (to vdd, whose gates it biases) and 9 pF on vcm, about 3 pF a
section each, and every bench that builds the filter itself carries the
same.

The wake bench (``benches/wake.sp``, judged by ``lib/wake.tcl``) opens
with the start-up bench's supply ramp, takes both sequences of a 2 MHz
tone, sleeps 20 us twice, takes both sequences again and ends with a 50 ns
pulse on pwdn. Each quantity is averaged over each tone period: the supply
current, vcm and each output common mode must settle as in the start-up
bench, each differential output's DC lie within 10 mV of zero and its
2 MHz amplitude within 2 % of its final value. The attempts, each a run of
the wake bench on the extracted sections with bias_gen's schematic
(``signoff sim`` runs of 2026-12-22 between 22:30 and 23:00 UTC, the deck
then 200 us long at a step of 5 ns):

1. vbp left floating, as the plan allowed. In power-down the supply drew
   2.8 uA at ss_cold: vbp drifted low, so the replica's load MRF pulled X
   to vdd, and RX (200 kohm) fed vcm, which the vcm diode MNV held at
   0.85 V (``signoff sim`` of the deck with ``wake`` at ss_cold,
   2026-12-22 22:33 UTC).
2. MXB holding vbp at vdd. The current fell to 0.11 to 0.15 uA after
   20 us of sleep at tt, ss_hot, ss_cold and ff_cold, and it was still
   falling as 1/t: with the loads and tails off, each cmfb's diode MPD
   charges vcmfb through its own subthreshold current, and MC copies it
   into the output nodes, which crept up by 0.5 mV/us (0.115 uA at
   ss_cold, 0.153 at ss_hot, 0.037 at ss_hot_low). On wake vbp must fall
   1.4 V at ss_cold. With the servo's 1:1 output it fell 0.11 V/us in the
   start-up bench at ss_cold (a probe of its run at 22:27 UTC; 1.2 uA into
   11 pF), about 12 us for the whole swing,
   so the output mirrors went to 4:1 first. The wake then read 4.5 to
   6.5 us (ss_cold the slowest), but the servo's margin fell to 57.8 to
   63.0 degrees over the five corners (72 to 81 before, with 1:1 mirrors
   and 1 pF on vbp).
3. MXB holding vbp at vss, and MXV opening the foot of the vcm diode. The
   loads now hold every output and X at vdd, RX carries nothing because
   vcm rests at vdd too, and no branch has a drain to charge. The current
   read 0.02 uA at ss_cold after 20 us. On wake vbp rises only to its
   operating value (0.26 V at ss_cold, 0.59 V at ff_cold), and vcm falls
   from vdd through MNV. With the servo's output mirrors at 2:1 the wake
   read 5.0 us at ss_cold, against 4.5 us at 4:1, and the servo's margin
   is 78.7 to 81.1 degrees over the five corners in ``make test`` (servo
   bench at tt, ss_hot and ff_cold for 1:1, 2:1 and 3:1: 84, 79 and 70
   degrees at tt).

The design keeps attempt 3 with 2:1 mirrors. In ``make test`` of
2026-12-23 (invif run ended 00:32 UTC) the power-down current reads 0.018
to 0.036 uA at the five corners (ss_hot the greatest), the wake 3.5 to
5.0 us (ss_cold the slowest) and 5.0 us on the worst of ten samples at
ss_cold, the recovery from a 50 ns pulse 2.45 to 3.95 us, and after the
second wake the IRR moves by at most 0.003 dB, the differential DC by
0.001 mV and the common modes by less than 0.001 mV. The planted fault
(MS1's gate at vss, so the pull-up stays on against MXS in power-down)
draws 0.79 to 2.35 uA and fails the current row at every corner. The
supply ramp's start-up now takes 8.3 us at ss_cold (9.9 us on the worst
sample), where it took 1.8 us with 1 pF on vbp and 0.5 pF on vcm, and the
supply power at tt is 1.972 mW. At the crossings the current reaches
0.098 uA at ff, 1.98 V, 85 C (0.106 uA on one of ten samples); see
``crossings.rst``.

A sleep of a receiver lasts most of a second, far past the bench's
20 us. A one-off variant of ``benches/wake.sp`` slept 1 ms with the tone
off, then 20 us with it on (step up to 200 ns; ``signoff sim`` at ss_cold
and ss_hot, and at the crossing ff_hot_high, 2026-12-23 between 00:05 and
00:35 UTC). At the end of the 1 ms the supply drew 0.0006 uA at ss_cold,
0.0082 uA at ss_hot and 0.069 uA at ff_hot_high, against 0.022, 0.036 and
0.098 uA after 20 us, and both wakes read 5.0 us at ss_cold, 4.5 us at
ss_hot and 6.0 us at ff_hot_high (judged
by a one-off script with lib/wake.tcl's bands and windows). The
bias lines rest at the rails, and in these runs the wake did not depend
on the sleep's length. The variant is not part of CI.

The outputs do not float in power-down: the loads hold them at vdd while
the tails are off, so the next stage sees vdd at its inputs until the
filter wakes. vcm rests at vdd as well.

The deck's step is at most 20 ns (25 points a period) with reltol 1e-4.
At ss_cold it read the same wake times and currents as at 10 ns and 5 ns,
and IRR at 2 MHz within 0.05 dB, in half the time of 10 ns (the 200 us
deck of that time rerun by hand from its ``signoff sim`` run folder with
the step changed, 2026-12-22).
