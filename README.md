# Invif

Invif is a complex gm-C bandpass filter for the I/Q outputs of a low-IF
receiver, built as a hard macro on SKY130 for 1.62 to 1.98 V and -20 to 85 C.
It passes a 1 MHz channel centred at +2 MHz and rejects the mirror channel at
-2 MHz. Its main figure is image rejection.

Three identical complex first-order sections are cascaded. Each section is a
pair of lossy gm-C integrators (I and Q) cross-coupled by transconductors, so
that its pole sits at +2 MHz, about 0.98 MHz wide. The images of the three
sections add in dB. A constant-gm bias makes the transconductors follow the
loss resistors, and a 5-bit capacitor trim, shared by all twelve output nodes,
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

From `signoff run` of `signoff/invif.toml` and `signoff/complex_section.toml`
on 2026-12-22 (`make test`, 19 min 8 s on 8 cores), where both are SIGNOFF
PASS. Every
section of the filter is the drawn section, extracted with its wiring
capacitance (`make layout`). bias_gen, the top-level netlist and its
estimated wire loads on the bias and trim lines are schematic, which is why
signoff labels the filter's rows "on the schematic". The worst case over
tt, ss_hot, ss_cold, ff_cold and the crossing ss_hot_low (see
`doc/crossings.rst`) is shown. Mismatch rows take ten fixed-seed samples at
each of the first four corners.

| Row | Limit | Worst | Where |
|---|---|---|---|
| IRR of a 2 MHz tone, transient, after trim | at least 25 dB | 33.7 dB | ss_hot |
| Passband gain at 2 MHz | -1.5 to 1.5 dB | -0.50 to +0.84 dB | ss_hot_low, ff_cold |
| Least IRR, 1.5 to 2.5 MHz | at least 25 dB | 29.5 dB | ss_hot |
| Least IRR, 1.5 to 2.5 MHz, mismatch | at least 25 dB | 28.6 dB | ss_hot, sample 9 |
| Stretch: the same, at least 30 dB | at least 30 dB | 28.6 dB (missed) | ss_hot, sample 9 |
| Centre frequency error after trim | at most 3 % | 0.72 % | ss_hot_low |
| Trim reach past 2 MHz | at least 0 % | 7.2 % | ff_cold |
| In-band IM3, 1.9 and 2.1 MHz, 150 mVpp each | at most -40 dBc | -42.1 dBc | ss_cold |
| Input-referred noise, 1.5 to 2.5 MHz | at most 80 uVrms | 74.5 uVrms | ss_hot |
| Supply power | at most 2 mW | 1.94 mW | tt |
| Stretch: dynamic range | at least 60 dB | 59.5 dB (missed) | ss_hot_low (60.0 dB at ss_cold) |
| CMFB phase margin | at least 55 deg | 63.0 deg | ff_cold |
| Start-up after the supply ramp | at most 50 us | 0.5 us | ss_cold |
| Model against transistors, IRR at 2 MHz | at most 2 dB | 0.04 dB | tt |
| One section alone, least IRR, mismatch at tt | at least 8.34 dB | 10.1 dB | tt, sample 6 |
| The same at every corner (the project's own row) | at least 8.34 dB | 9.9 dB | ss_hot, sample 6 |

The drawn section passes the kit's DRC (Magic and KLayout) with no error
and matches its schematic in LVS (`signoff/complex_section.toml`, SIGNOFF
PASS in the same run). The noise figure is the I output's noise over the
wanted channel's gain. For equal independent noise on both inputs the
figure is sqrt(2) larger (105 uVrms at ss_hot). `signoff/pending` is
empty. The two stretch rows are printed as missed, and the datasheet and
`doc/design_notes.rst` (Model) say what stands between the filter and the
30 dB stretch row.

![The drawn section](doc/layout.png)

The section is 536 um by 351 um. The I and Q integrators are mirrored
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
to 2.5 MHz (35.9 and 30.6 dB at tt with the drawn section extracted, in the
run of 2026-12-21), and draws the passband and the rejected image:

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
| `make datasheet` | the datasheet's rows table and plots from the last `make test` and `make fc-codes` |

## Ports

| Port | Direction | Function |
|---|---|---|
| iinp, iinn | in | I input from the mixer, biased at 1.0 V |
| qinp, qinn | in | Q input from the mixer, biased at 1.0 V |
| ioutp, ioutn | out | I output, common mode near 1.0 V |
| qoutp, qoutn | out | Q output |
| trim0 to trim4 | in | trim code, CMOS levels, 0 to 31 adds 0 to 31 units of 0.40 pF to each node |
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
| `lib/` | IRR, -3 dB edges, IM3, noise, phase margin and the start-up judgement |
| `tests/` | unit tests (`make unit`), and the planted faults in `tests/faults/` |
| `signoff/` | the configurations, their locked limits and the pending list |
| `crossings/` | the configuration for `make crossings`, outside CI |
| `doc/` | datasheet, design review, design notes, crossings, plots and the scripts that draw them |
| `xschem/invif.sym` | the macro's symbol for xschem, pins in the order of `netlist/invif.spice` |
