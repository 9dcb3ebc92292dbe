# Invif

Invif is a complex gm-C bandpass filter for the I/Q outputs of a low-IF
receiver, built as a hard macro on SKY130 for 1.62 to 1.98 V and -20 to 85 C.
It passes a 1 MHz channel centred at +2 MHz and rejects the mirror channel at
-2 MHz. Its main figure is image rejection.

Three identical complex first-order sections are cascaded. Each section is a
pair of lossy gm-C integrators (I and Q) cross-coupled by transconductors, so
that its pole sits at +2 MHz, about 0.98 MHz wide. The images of the three
sections add in dB. A constant-gm bias makes the transconductors follow the
loss resistors, a servo in the bias sets the loads' fixed current from a
replica of a transconductor so that every output sits at vcm, and a 5-bit
capacitor trim, shared by all twelve output nodes,
sets the centre frequency.

```
            section 1            section 2            section 3
 iinp/n --> +----------+  I   -> +----------+  I   -> +----------+ --> ioutp/n
            | I  <-Gc- |         | I  <-Gc- |         | I  <-Gc- |
            | Q  -Gc-> |         | Q  -Gc-> |         | Q  -Gc-> |
 qinp/n --> +----------+  Q   -> +----------+  Q   -> +----------+ --> qoutp/n
                 |                    |                    |
 trim0..4 -------+--------------------+--------------------+   (one code for all)
 bias_gen: vbn, vbp, vcm to every section

 integrator: Gi (1 unit) + Gc (2 units) + RL + CMFB + trim_cap on each output
```

## Results

From `.ci/run` on a clean clone at commit 3fd70fe on 2026-12-23, whose
`signoff run` of `signoff/invif.toml` ended at 14:20 UTC (51 min 2 s for
the whole `.ci/run` on 8 cores; see `doc/design_notes.rst`, Run time).
invif and complex_section are SIGNOFF PASS.
bias_gen and macro are SIGNOFF OPEN, because neither is drawn yet and each
has its one row in `signoff/pending`. Every section of the filter is the
drawn section, extracted with its wiring capacitance (`make layout`).
bias_gen, the top-level netlist and its estimated loads are schematic,
which is why signoff labels the filter's rows "on the schematic"; the
loads carry wire capacitance on the bias and trim lines and the
decoupling budget of 9 pF on vbp and on vcm. The worst case over tt,
ss_hot, ss_cold, ff_cold and the crossing ss_hot_low (see
`doc/crossings.rst`) is shown. Mismatch rows take ten fixed-seed samples
at each of the first four corners, and rows of the project's own take ten
at ss_hot_low and at ss_cold.

| Row | Limit | Worst | Where | Covers |
|---|---|---|---|---|
| IRR of a 2 MHz tone, transient, after trim | at least 25 dB | 36.3 dB | ss_hot_low | five corners |
| Passband gain at 2 MHz | -1.5 to 1.5 dB | -0.47 to +0.82 dB | ss_hot_low, ff_cold | five corners |
| Least IRR, 1.5 to 2.5 MHz | at least 25 dB | 30.2 dB | ss_hot_low | five corners |
| Least IRR, 1.5 to 2.5 MHz, mismatch | at least 25 dB | 30.1 dB | ss_cold, sample 6 | ten samples at each of the first four |
| Stretch: the same, at least 30 dB | at least 30 dB | 30.07 dB (met) | ss_cold, sample 6 | ten samples at each of the first four |
| Centre frequency error after trim at that corner | at most 3 % | 1.19 % | tt | five corners |
| Trim reach past 2 MHz | at least 0 % | 7.1 % | ff_cold | five corners |
| In-band IM3, 1.9 and 2.1 MHz, 150 mVpp each | at most -40 dBc | -42.8 dBc | ss_cold | five corners |
| Input-referred noise, 1.5 to 2.5 MHz | at most 80 uVrms | 76.7 uVrms | ss_hot | five corners |
| Supply power | at most 2 mW | 1.97 mW | tt | tt |
| Stretch: dynamic range | at least 60 dB | 60.1 dB (met) | ss_cold | five corners |
| CMFB phase margin | at least 55 deg | 62.1 deg | ff_cold | five corners |
| Start-up after a 10 us supply ramp | at most 50 us | 8.3 us | ss_cold | five corners |
| Model against transistors, IRR at 2 MHz | at most 2 dB | 0.013 dB | tt | tt |
| One section alone, least IRR, mismatch at tt | at least 8.34 dB | 10.2 dB | tt, sample 9 | ten samples at tt |

The project adds rows of its own to the same runs:

| Row | Limit | Worst | Where | Covers |
|---|---|---|---|---|
| One section alone, least IRR, mismatch at every corner | at least 8.34 dB | 10.1 dB | ss_cold, sample 6 | ten samples at each of the first four |
| Uncancelled I-to-Q coupling of the array, codes 0, 3, 12 and 31 | at most 25 fF | 5.2 fF | code 0 | the extraction, MIM at typical |
| Trim reach with 2 pF on each output | at least 0 % | 4.3 % | ss_hot | five corners |
| Least IRR with 2 pF on each output | at least 25 dB | 30.1 dB | ss_hot | five corners |
| Passband gain with 2 pF on each output | -1.5 to 1.5 dB | -0.53 to +0.76 dB | ss_hot_low, ff_cold | five corners |
| Output common mode against vcm after start-up | at most 40 mV | 5.5 mV | ss_hot_low | five corners |
| The same, mismatch | at most 40 mV | 29.1 mV | ss_cold, sample 8 | ten samples at each of the first four |
| Start-up after a 10 us supply ramp, mismatch | at most 50 us | 9.9 us | ss_cold, sample 9 | ten samples at each of the first four |
| Phase margin of the servo that sets vbp | at least 55 deg | 78.7 deg | ff_cold | five corners |
| Supply current in power-down | at most 0.1 uA | 0.036 uA | ss_hot | five corners |
| Wake after 20 us of power-down, the slower of two | at most 10 us | 5.0 us | ss_cold | five corners |
| The same, mismatch | at most 10 us | 5.0 us | ss_cold, sample 1 | ten samples at ss_cold |
| Back after a 50 ns pulse on pwdn | at most 10 us | 3.95 us | ss_cold | five corners |
| IRR at 2 MHz after the second wake against after the ramp | at most 0.2 dB | 0.003 dB | tt | five corners |
| Differential DC after the second wake against after the ramp | at most 1 mV | 0.001 mV | tt | five corners |
| Common mode after the second wake against after the ramp | at most 5 mV | 0.000 mV | tt | five corners |
| Stretch: least IRR, mismatch at ss_hot_low, at least 30 dB | at least 30 dB | 29.9 dB (missed) | ss_hot_low, sample 7 | ten samples at ss_hot_low |
| Model against transistors over the band, I and Q apart | at most 0.3 dB | 0.22 dB | tt | tt and ss_hot |

The drawn section passes the kit's DRC (Magic and KLayout) with no error
and matches its schematic in LVS (`signoff/complex_section.toml` in the
same run). The noise figure is the I output's noise over the wanted
channel's gain. For equal independent noise on both inputs the figure is
sqrt(2) larger (108 uVrms at ss_hot).

The stretch IRR row of the specification is met in this run: the worst of
ten at the four corners reads 30.07 dB (ss_cold, sample 6). The project's
stretch row at ss_hot_low is not: 29.86 dB on sample 7, one of ten under
30 dB. Without mismatch the least IRR is 30.2 dB at ss_hot_low and 30.4 dB
or more elsewhere. The power-down work added devices to bias_gen, which
reorders the kit's mismatch draws: the same design read 29.43 dB at the
four corners before it (`signoff run` of 2026-12-22 ended 20:19 UTC) and
30.07 dB one resize earlier (ended 19:23 UTC), so the margin against 30 dB
is a few tenths of a dB either way (40 samples at ss_hot on another seed
gave 29.89 dB, sigma 0.21 dB, in the runs behind design review finding
35). The dynamic range row is met at the five corners of the sign-off run
(60.1 dB at ss_cold), and it misses by 0.06 dB at the crossing
ff_cold_high (`doc/crossings.rst`). Stretch rows are printed and gate
nothing, and `doc/design_notes.rst` (Stretch IRR row, Where the trim
lands) gives what each step towards 30 dB bought.

pwdn high holds every branch off; the datasheet (Power-down) gives the
current and the wake at each corner, and what the outputs and the trim
pins need while the filter sleeps.

![The drawn section](doc/layout.png)

The section is 550 um by 351 um. The I and Q integrators are mirrored
about a wiring channel, each a row of three transconductor units with the
cmfb and RL beyond a gap, and the capacitor array lies beside them with
its trim switches along the bottom edge.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the pins,
the operating conditions, every row with its least, typical and greatest
value, the trim procedure, the model and its sweeps, and the plots.

## Use

```
make typ          # trim at tt, sweep both sequences, write doc/typ_response.png
make test         # netlists, layout, unit tests, then signoff run on every configuration
```

`make typ` installs the Debian package gnuplot-nox when it runs as root and
gnuplot is missing, as `.ci/run` installs its packages; anyone else is told
which package to install. It prints the IRR at 2 MHz and its least from 1.5
to 2.5 MHz (37.2 and 30.6 dB at tt with the drawn section extracted, in the
run of 2026-12-23), and draws the passband and the rejected image:

![Typical response](doc/typ_response.png)

Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws the section in Magic, writes build/layout/complex_section.gds, its LVS schematic and the extracted netlist that the rows simulate |
| `make picture` | redraws doc/layout.png from that GDS |
| `make transconductor` | one unit's Gm, excess noise factor and two-tone IM3 at each corner, for the budgets |
| `make headroom` | the least drain-source margin above saturation of the cmfb pairs, the vcmfb mirror, the tails and the loads at each corner, on the schematic |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI (see doc/crossings.rst) |
| `make model` | builds the real-number model's testbench, build/model/invif_tb, with Verilator |
| `make model-sweep` | the model against trim code at every corner and against unit mismatch, outside CI; writes doc/model_sweep.rst and its two plots |
| `make fc-codes` | the centre frequency at every trim code and corner, for the datasheet |
| `make zout` | the differential output impedance from 1.5 to 2.5 MHz at every corner, for the datasheet |
| `make datasheet` | the datasheet's rows table and plots from the last `make test` and `make fc-codes` |

## Ports

| Port | Direction | Function |
|---|---|---|
| iinp, iinn | in | I input from the mixer, biased at 1.0 V |
| qinp, qinn | in | Q input from the mixer, biased at 1.0 V |
| ioutp, ioutn | out | I output, common mode near 1.0 V |
| qoutp, qoutn | out | Q output |
| trim0 to trim4 | in | trim code, CMOS levels, 0 to 31 adds 0 to 31 units of 0.40 pF to each node |
| pwdn | in | power-down, CMOS levels, active high: every branch off; the trim pins must be held through it |
| vdd, vss | supply | 1.62 to 1.98 V |

A positive-sequence tone has Q lagging I by 90 degrees. The trim code comes
from the tester. At each corner the code is the one whose I-path phase at
2 MHz under quadrature drive is nearest zero, which `trim/trim.tcl` picks.

## Tools

The project needs these on the machine:

- `signoff`, the sign-off command. Its last line is the verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
  stands in `signoff/pending`.
- ngspice 45, xschem, Magic, tclsh with tcllib, and the SKY130 kit under
  `$PDK_ROOT`. signoff runs Magic, netgen and KLayout for DRC and LVS.
- Verilator 5, for the model (`make model`, which `make test` runs).
- gnuplot, for the plots of `make typ`, `make model-sweep` and
  `make datasheet`, Python 3.11 for `make datasheet`, and KLayout's Python
  module (`$PYTHON_EXE`) for `make picture`.

## Files

| Path | Content |
|---|---|
| `xschem/` | leaf cells: transconductor, cmfb, trim_cap, bias_gen |
| `netlist/` | integrator, complex_section and invif, written by hand |
| `layout/` | the section in Magic Tcl: one script for each leaf block, the assembly, and the extraction step |
| `benches/` | one testbench for each figure, as ngspice decks and Tcl |
| `trim/trim.tcl` | the trim pick |
| `model/` | the real-number model and its testbench in SystemVerilog, and the sweep script |
| `lib/` | IRR, -3 dB edges, IM3, noise, phase margin, and the start-up and wake judgements |
| `tests/` | unit tests (`make unit`), and the planted faults in `tests/faults/` |
| `signoff/` | the configurations, their locked limits and the pending list |
| `crossings/` | the configuration for `make crossings`, outside CI |
| `doc/` | datasheet, design review, design notes, crossings, plots and the scripts that draw them |
| `xschem/invif.sym` | the macro's symbol for xschem, pins in the order of `netlist/invif.spice` |
