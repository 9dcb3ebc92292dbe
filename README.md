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

From `signoff run signoff/invif.toml` on 2026-12-21, on the schematic (the
leaf cells' xschem netlists with junction areas, and estimated wire loads in
the netlists above them). The worst case over tt, ss_hot, ss_cold and
ff_cold is shown. Mismatch rows take ten fixed-seed samples at each corner.

| Row | Limit | Worst | Where |
|---|---|---|---|
| IRR of a 2 MHz tone, transient, after trim | at least 25 dB | 36.9 dB | ss_hot |
| Passband gain at 2 MHz | -1.5 to 1.5 dB | +0.68 dB | ff_cold |
| Least IRR, 1.5 to 2.5 MHz | at least 25 dB | 30.8 dB | ss_cold |
| Least IRR, 1.5 to 2.5 MHz, mismatch | at least 25 dB | 29.9 dB | ss_hot, sample 9 |
| Stretch: the same, at least 30 dB | at least 30 dB | 29.9 dB (missed) | ss_hot, sample 9 |
| Centre frequency error after trim | at most 3 % | 1.17 % | ss_hot |
| Trim reach past 2 MHz | at least 0 % | 5.7 % | ss_hot |
| In-band IM3, 1.9 and 2.1 MHz, 150 mVpp each | at most -40 dBc | -40.2 dBc | ss_cold |
| Input-referred noise, 1.5 to 2.5 MHz | at most 80 uVrms | 73.7 uVrms | ss_hot |
| Supply power | at most 2 mW | 1.89 mW | tt |
| Stretch: dynamic range | at least 60 dB | 59.2 dB (missed) | ss_cold |
| CMFB phase margin | at least 55 deg | 67.0 deg | ff_cold |
| Start-up after the supply ramp | at most 50 us | 0.5 us | ss_cold |
| Model against transistors | at most 2 dB | not built | |

The noise figure is the I output's noise over the wanted channel's gain. For
equal independent noise on both inputs the figure is sqrt(2) larger (104 uVrms
at ss_hot). The open items are listed in `signoff/pending`. The section is
not drawn yet, so no figure here comes from an extracted layout.

## Use

```
make typ          # trim at tt, sweep both sequences, write doc/typ_response.png
make test         # netlists, layout, unit tests, then signoff run on every configuration
```

`make typ` installs the Debian package gnuplot-nox when it runs as root and
gnuplot is missing, as `.ci/run` installs its packages; anyone else is told
which package to install. It prints the IRR at 2 MHz and its least from 1.5
to 2.5 MHz, and draws the passband and the rejected image:

![Typical response](doc/typ_response.png)

Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws the section in Magic, writes build/layout/complex_section.gds, its LVS schematic and the extracted netlist that the rows simulate |
| `make picture` | redraws doc/layout.png from that GDS |
| `make transconductor` | one unit's Gm, excess noise factor and two-tone IM3 at each corner, for the budgets |
| `make headroom` | the least drain-source margin above saturation of the cmfb pairs, the vcmfb mirror and the tails at each corner, on the schematic |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI (see doc/crossings.rst) |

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
- gnuplot, for `make typ` only, and KLayout's Python module
  (`$PYTHON_EXE`), for `make picture` only.

## Files

| Path | Content |
|---|---|
| `xschem/` | leaf cells: transconductor, cmfb, trim_cap, bias_gen |
| `netlist/` | integrator, complex_section and invif, written by hand |
| `layout/` | the section in Magic Tcl: one script for each leaf block, the assembly, and the extraction step |
| `benches/` | one testbench for each figure, as ngspice decks and Tcl |
| `trim/trim.tcl` | the trim pick |
| `lib/` | IRR, -3 dB edges, IM3, noise, phase margin and the start-up judgement |
| `tests/` | unit tests (`make unit`), and the planted faults in `tests/faults/` |
| `signoff/` | the configurations, their locked limits and the pending list |
| `crossings/` | the configuration for `make crossings`, outside CI |
| `doc/` | design review, design notes, crossings, plots |
