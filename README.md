# erdgilbertmixer

erdgilbertmixer is a 2.45 GHz double-balanced Gilbert-cell downconversion mixer with a 250 MHz IF, built as
a SKY130 hard macro for the receiver of an industrial sensor node. It is meant to stay linear beside
motor-drive blockers and to reach full gain within 500 ns of a wake. The circuit is transistor level in
ngspice, with xschem leaf cells and hand-written SPICE above them, and a SystemVerilog sequencer runs the
wake-up on a 40 MHz clock.

```
           VDD ─────────────────┬──────────────────────────────┬──────────────┐
                        load_cmfb: split PMOS loads,       cmfb_amp (5T) ◄── VREF = VDD/2
                        CM sense, IFP-IFN clamp ── IFP/IFN ────┘  (steers a quarter of the loads)
  LOP/LON ─► lo_limiter (CML) ─► MIM ─► switch_quad
                                 VLOCM bias     │
  RFP/RFN ───────────────────────────────► gm_stage: NMOS pair, R_deg between the sources,
                                                     a tail sink on each source
  IREF ─► bias_mirror: tail, load, limiter and amplifier bias, RF and LO common-mode replicas, PD switches
  PD, CLK ─► wake_sequencer ─► BIAS_EN, LO_EN, IF_EN, READY
```

The bias block sets the RF and LO common modes from replicas of the gm and quad devices at their own
current densities, stacked on resistor levels, and holds the tail reference at the tails' own drain
voltage through a gm replica. Every node of the stack then follows its devices across corners. The CMFB
loop steers only about 30 % of each load, so it needs little gain and settles during the wake clamp.

## Results

Schematic figures from `signoff run signoff/erdgilbertmixer.toml` (the CI run), with estimated wire loads.
The core is not drawn yet, so no figure is from an extracted layout.

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| Conversion gain, gate to IF (dB) | 9.07 | 9.16 | 7.39 | 7.76 | at least 6 |
| Conversion gain, 10 mismatch samples at tt (dB) | 8.90 to 9.28 | | | | at least 6 |
| Active power (mW) | 10.97 | | | | at most 15 |
| Two-tone IIP3 (dBm) | 5.44 | 3.62 | no settled level | 7.64 | at least -3 |
| CMFB phase margin (deg) | 71.3 | 72.8 | 73.9 | 65.6 | at least 55 |
| CMFB phase margin, 20 mismatch samples at tt (deg) | 69.1 to 74.5 | | | | at least 55 |
| Gain 500 ns after PD release, distance from final (dB) | 0.014 | 0.027 | 0.020 | 0.003 | at most 1 |
| Final gain, whole circuit with sequencer (dB) | 9.10 | 9.20 | 7.44 | 7.78 | at least 6 |
| Power-down supply current (uA) | 0.0011 | 0.0006 | 0.0044 | 0.020 | at most 2 |
| DSB noise figure, .noise estimate with the quad frozen (dB) | 14.8 | | | | stretch, at most 12 |

At ss_hot the two-tone search finds no level 10 dB below the intercept, so that corner has no IIP3
figure and the row is open. The intercept read there at -13 dBm tones is 1.35 dBm.
The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis.
doc/datasheet.md has the pins and the operating conditions, and doc/design_notes.md and
doc/design_review.rst the design history.

## Running it

On a fresh machine of this kind, from the project's root:

```
make demo      # conversion and two-tone benches at tt: gain, IIP3 and power
make test      # what CI runs: Tcl and sequencer tests, then signoff run on every configuration
make layout    # the Gilbert core drawn in Magic, with its plot in doc/mixer_core_layout.png
```

`.ci/run` installs the Debian packages it needs (tcl, tcllib, make), builds every netlist and the
sequencer from source, calls `make test` and prints signoff/pending.

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It runs
the benches at every corner and over the mismatch samples and holds each figure to the specification.
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed
in signoff/pending with its reason. The other tools are ngspice, xschem, Icarus Verilog, Yosys and the
sky130A PDK under `PDK_ROOT`.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: gm_stage, switch_quad, load_cmfb, cmfb_amp, lo_limiter, bias_mirror |
| spice/ | mixer_core and mixer_analog, the levels above the leaves |
| layout/ | the Magic script that draws mixer_core from the kit's device generators, and its plotter |
| rtl/ | wake_sequencer.sv |
| bench/ | ngspice decks, one per figure family |
| scripts/ | Tcl measurement arithmetic and bench drivers, the Yosys script and its SPICE writer |
| tests/ | tcltest and Icarus tests, their inputs in tests/cases, planted faults in tests/faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
