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

The bias block sets the RF and LO common modes from replicas of the gm and quad devices, and holds the
tail reference at the tails' own drain voltage through a gm replica. The quad gates sit on a narrow quad
replica, whose extra Vov lifts the gm drains by about what the gm devices' Vdsat needs, so the lift
rises when hot or slow and does not follow the resistor corner. The CMFB loop steers only about 30 % of
each load, so it needs little gain and settles during the wake clamp. The limiter biases its inputs from
taps across its own loads, and its tail is steered into both loads while LO_EN is low, so the quad
gates' common mode does not move when the LO starts.

## Results

Every block is drawn in Magic from the kit's device generators: the Gilbert core (gm stage, quad, loads
and CMFB amplifier) by layout/mixer_core.tcl, the LO limiter by layout/lo_limiter.tcl and the bias block
by layout/bias_mirror.tcl. layout/mixer_analog.tcl places the three with the RF gate-bias resistors and
the kit's enable inverters and wires them into the analog level. DRC is clean in the kit's KLayout deck
and in Magic, and netgen LVS matches every cell (`signoff run signoff/mixer_analog.toml`).

The macro, erdgilbertmixer, is layout/erdgilbertmixer.tcl's top cell: the analog level with the
sequencer's routed block in its free north-east corner, the enables and supplies wired between them and
the twelve pins on the boundary. The sequencer goes through the stock flow (`make flow`) with its pins
fixed by flow/pins.tcl, and Magic reads its DEF with the kit's own cell layouts. make writes the macro's
GDS and LEF abstract into build/layout. `signoff run signoff/erdgilbertmixer_macro.toml` holds the macro to
DRC in both decks, LVS against spice/erdgilbertmixer.spice joined with the flow's final gate-level
netlist, a check of its LEF, its area and a power-down run on its own extraction.

![erdgilbertmixer layout](doc/erdgilbertmixer_layout.png)

The limiter sits south of the core on its axis, so the LO lines to the quad are two straight met4
lines of 51 um. The RF pair comes in from the south edge on met5 over the limiter's centre, and the IF
leaves at the north edge. The bias block, the inverters and the digital pins are on the east side.

| Cell | Area (um2) |
|---|---|
| erdgilbertmixer, the macro, 165.4 x 260.2 um | 43,034 |
| mixer_analog, 165.4 x 260.2 um | 43,034 |
| wake_sequencer, routed block, 38.6 x 49.0 um | 1,892 |
| mixer_core | 15,482 |
| lo_limiter | 8,551 |
| bias_mirror | 6,437 |

The benches on mixer_analog (conversion, twotone, wake, powerdown and the model bench's whole-circuit
runs) simulate its flat extraction with each device's fingers merged (`make extract`), so every wire
between the blocks is in them. The benches that hold the LO at DC or break the CMFB loop (cmfb_loop,
noise and the model bench's frozen-LO runs) drive the core and the bias block alone and simulate those
cells' own extractions. Each run folder's cells.spice names the netlist it ran.

The figures are from `signoff run signoff/erdgilbertmixer.toml -j 4` at commit 15cfcb6, the command
that `.ci/run` calls, with the whole analog level extracted. They equal those of commit be0f475, before
the macro was drawn, because the analog level did not change. The macro's own power-down row is from
`signoff run signoff/erdgilbertmixer_macro.toml` at commit e6fadac, on the macro's extraction at the five
corners.

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_hot_lowv | Limit |
|---|---|---|---|---|---|---|
| Conversion gain, gate to IF (dB) | 10.01 | 9.66 | 7.63 | 9.72 | 7.67 | at least 6 |
| Conversion gain, 10 mismatch samples at tt (dB) | 9.58 to 10.36 | | | | | at least 6 |
| Active power (mW) | 12.58 | | | | | at most 15 |
| Two-tone IIP3 (dBm) | 0.76 | 1.06 | 0.94 | 0.51 | 0.81 | at least -3 |
| CMFB phase margin (deg) | 76.1 | 76.9 | 71.6 | 71.3 | 72.9 | at least 55 |
| CMFB phase margin, 20 mismatch samples at tt (deg) | 73.6 to 79.3 | | | | | at least 55 |
| Gain 500 ns after PD release, distance from final (dB) | 0.0005 | 0.0015 | 0.0056 | 0.0002 | 0.0072 | at most 1 |
| Final gain, whole circuit with sequencer (dB) | 10.01 | 9.66 | 7.62 | 9.73 | 7.67 | at least 6 |
| Power-down supply current (uA) | 0.0013 | 0.0008 | 0.0097 | 0.028 | 0.025 | at most 2 |
| LO at the quad gates, peak differential (V) | 0.754 | 0.747 | 0.661 | 0.725 | 0.687 | at least 0.6 (own row) |
| LO at the quad gates, 10 mismatch samples at tt (V) | 0.716 to 0.777 | | | | | at least 0.6 (own row) |
| Least quad-gate common mode after LO_EN (V) | 1.182 | 1.164 | 1.157 | 1.193 | 1.131 | at least 1.1 (own row) |
| Power-down supply current of the drawn macro (uA) | 0.0009 | 0.053 | 0.78 | 0.029 | 0.025 | at most 2 (own row) |
| Gain drop beside a -12.05 dBm blocker at 2.48 GHz, the model's 1 dB level (dB) | 0.72 | | | | | 0.5 to 1.5 (own row) |
| DSB noise figure, .noise estimate with the quad frozen (dB) | 13.9 | | | | | stretch, at most 12 |

Drawing the limiter, the bias block and the wires between the blocks moved the figures little, as the
worst corners show. The core-only figures are from the same command at commit 92a943e, with the core
extracted, the limiter and bias block from their schematics and the wires between the blocks estimated.
The LO there came from the limiter bench with those estimates.

| Figure, worst corner | Analog level extracted (be0f475) | Core only (92a943e) |
|---|---|---|
| Conversion gain, least (dB) | 7.63 (ss_hot) | 7.54 (ss_hot) |
| Two-tone IIP3, least (dBm) | 0.51 (ff_hot) | 0.55 (ff_hot) |
| Active power at tt (mW) | 12.58 | 12.63 |
| LO at the quad gates, least (V) | 0.661 (ss_hot) | 0.700 (ss_hot) |
| Quad-gate common mode, least (V) | 1.131 (ff_hot_lowv) | 1.162 (ff_hot_lowv) |
| CMFB phase margin, least (deg) | 71.3 (ff_hot) | 70.7 (ss_hot) |
| Power-down current, most (uA) | 0.028 (ff_hot) | 0.026 (ff_hot) |

The IIP3 is read at -19 and -13 dBm tones and then up toward the level where the tones sit 10 dB below
the intercept. The figure is the lowest intercept read up to that crossing. The stretch goal of +3 dBm
at tt is missed, and so is the noise figure's. The noise figure is an estimate from .noise, because
ngspice has no periodic noise analysis. doc/crossings.md has the same rows at the crossings of the
specification's ranges, doc/datasheet.md the pins and operating conditions, and doc/design_notes.md and
doc/design_review.rst the design history.

## Real-number model

model/mixer_rn.sv is a SystemVerilog real-number model for the receiver's own simulations. The gate
voltage passes a cubic term with a clip level, the quad multiplies it by the LO's sign, and the IF
current drives one pole. Its defaults are the typical corner's parameters, and the model bench
(`signoff sim signoff/erdgilbertmixer.toml model --corner CORNER`) reads them afresh at each corner from
runs of the extracted analog level, then compares the model in Icarus with a whole-circuit transient.

| Parameter | Read from | tt |
|---|---|---|
| GM_ETA | IF short-circuit current at 250 MHz over the gate amplitude, times pi/2, limiter's own LO | 5.167 mS |
| R_P, C_P | a 250 MHz current into the IF port while the quad switches, IF load on | 612.3 ohm, 826.1 fF |
| R_CLAMP | the conductance that the closed clamp adds to the port, LO frozen | 260.8 ohm |
| A3 | the worse IM3 product of the core's two-tone run at -19 dBm | 2.900 /V^2 |
| V_CLIP | the model's intercept at -13 dBm put on the core's | 339.0 mV |
| TAU_LO | the LO's settling after LO_EN in the wake bench (fixed) | 5 ns |

The bench also prints the core's own IF port, R_own and C_own, which are R_P and C_P with the IF load
(1 kohm and 0.5 pF a side) taken out, and the gain composed from the parameters,
Gc = (4/pi) GM_ETA |R_P parallel C_P| at 250 MHz. The table shows where the gain goes at each corner.
The load alone would give the port 786 ohm at 250 MHz, and the core's own port pulls it down to 413 to
479 ohm. Figures from the same sign-off run:

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_hot_lowv |
|---|---|---|---|---|---|
| GM_ETA (mS) | 5.167 | 4.992 | 4.378 | 5.283 | 4.590 |
| R_P (ohm) | 612.3 | 615.2 | 535.1 | 555.0 | 492.0 |
| C_P (fF) | 826.1 | 841.8 | 866.4 | 806.3 | 835.5 |
| R_own (ohm) | 1579 | 1599 | 1151 | 1247 | 969 |
| C_own (fF) | 326.1 | 341.8 | 366.4 | 306.3 | 335.5 |
| R_CLAMP (ohm) | 260.8 | 610.7 | 469.6 | 192.3 | 257.2 |
| A3 (1/V^2) | 2.900 | 2.696 | 2.532 | 3.095 | 2.840 |
| V_CLIP (mV) | 339.0 (knee) | 351.6 (knee) | 261.1 | 328.2 (knee) | 269.8 |
| Composed gain (dB) | 9.98 | 9.64 | 7.64 | 9.70 | 7.66 |
| Gain, model (transistors) (dB) | 9.97 (10.01) | 9.63 (9.66) | 7.64 (7.63) | 9.69 (9.72) | 7.65 (7.67) |
| Gain error (dB) | 0.037 | 0.024 | 0.009 | 0.032 | 0.021 |
| IIP3 at -19 and -13 dBm tones, model (transistors) (dBm) | 0.75 (0.76) | 1.05 (1.06) | 0.92 (0.94) | 0.50 (0.51) | 0.80 (0.81) |

The composed gain sits above the model's Icarus reading by 0.006 to 0.008 dB, which is the cubic term at
the -30 dBm test tone, and the model's gain error is the distance from the whole-circuit transient.
The IIP3 here is the lower of the two readings. At tt, ss_cold and ff_hot the transistors' intercept
rises with the tone level (from 0.51 dBm at -19 dBm to 1.04 dBm at -13 dBm at ff_hot), which a
compressive clip can't follow, so V_CLIP stays at the knee of the cubic term there. doc/sweeps.md has the model's
blocker and close two-tone sweeps.

The model's blocker drop is pessimistic. At its 0.5, 1 and 2 dB levels (a 2.48 GHz blocker at -15.05,
-12.05 and -9.41 dBm beside a -40 dBm wanted tone), the extracted analog level drops 0.35, 0.72 and
1.33 dB at tt (`make blocker`, commit c5d4a76). The model's cubic is fitted to the worse IM3 product, and
the transistors' drop depends on the side of the blocker as their IM3 products do, which a memoryless
cubic can't follow. CI holds the 1 dB level between 0.5 and 1.5 dB, and the 0.67 dB gap at the 2 dB level
stands in signoff/pending.

## Sequencer

rtl/wake_sequencer.sv runs in Icarus against the model, and through the stock OpenROAD flow on sky130hd
with a 40 MHz clock, slow and fast Liberty and a 5 % derate (flow/). Its die is 38.64 x 48.96 um, sized
for the macro's free corner, and flow/pins.tcl fixes its pins. Figures from the same sign-off run:

| Figure | Value | Limit |
|---|---|---|
| Failed checks, testbench around the model | 0 | 0 |
| Unknown outputs after reset | 0 | 0 |
| Routing violations | 0 | 0 |
| Worst slack, slow corner (ns) | 0.716 | at least 0 |
| Worst slack, fast corner (ns) | 0.100 | at least 0 |

## Planted faults

Each is a patch that signoff applies to a copy, and each must fail its row or check.

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/miller_cap_slip.patch | Miller caps drawn 3 x 3 um instead of 7 x 7, schematic and layout | cmfb_phase_margin (30.5 to 36.8 deg) |
| tests/faults/tail_reference_slip.patch | tail reference device in bias_mirror a quarter of its width, schematic and layout | model_gain (model gain -6.01 to -4.69 dB) |
| tests/faults/lo_enable_late.patch | LO_EN on a count-greater comparison, one edge late | sequencer_bench (9 failed checks) |
| tests/faults/quad_gates_exchanged.patch | two quad gates exchanged in the core's layout | LVS of signoff/mixer_analog.toml |
| tests/faults/tap_on_wrong_output.patch | the limiter's output-side tap resistors on the opposite outputs in its layout | LVS of signoff/mixer_analog.toml |
| tests/faults/macro_pins_exchanged.patch | the macro's PD and CLK pins exchanged in its layout | LVS of signoff/erdgilbertmixer_macro.toml |

## Running it

On a fresh machine of this kind, from the project's root:

```
.ci/run        # the main job: builds everything from source, runs the tests and signs off every configuration
make test      # the tests: Tcl, model and sequencer tests, then signoff run on every configuration
```

Other targets run parts of it, or records that CI does not make:

```
make demo      # conversion and two-tone benches at tt: gain, IIP3 and power
make flow      # the sequencer through the stock flow into build/flow, with its pins fixed
make layout    # every cell and the macro drawn in Magic, its LEF, and the plots doc/*_layout.png
make blocker   # the blocker at the model's 0.5, 1 and 2 dB levels on the extracted analog level at tt
make headroom  # stack margins at -13 dBm tones at every corner and crossing (schematic)
make crossings # each row's bench at the crossings (extracted analog level, about 15 minutes)
make sweeps    # blocker and close two-tone sweeps on the real-number model in Icarus (about 10 minutes)
make curves    # the transistor runs behind the datasheet's curves at tt, then the plots
```

`make sweeps` rewrites doc/sweeps.md and the model's tables in doc/curves. `make curve-data` rewrites the
transistor tables there, and `make plots` draws doc/curves/*.png from the recorded tables. Each table
names the command and commit that made it. The plots need gnuplot (`apt-get install gnuplot-nox`), which
`.ci/run` does not install because CI makes no curves.

`.ci/run` installs the Debian packages it needs (tcl, tcllib, make, rsync, patch), builds every netlist,
every cell's layout and extraction, the sequencer's routed block and the macro from source, and calls `make test`. At its end, a failed step's
too, it prints signoff/pending with its wall time and its CPU time (user and system, children included).

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It runs
the benches at every corner and over the mismatch samples and holds each figure to the specification.
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed
in signoff/pending with its reason. The other tools are ngspice, xschem, Magic, netgen, KLayout (with
`PYTHON_EXE` naming a Python that has its module), Icarus Verilog, Yosys, OpenROAD with the stock
OpenROAD flow under `FLOW_HOME`, and the sky130A PDK under `PDK_ROOT`.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: gm_stage, switch_quad, load_cmfb, cmfb_amp, lo_limiter, bias_mirror |
| spice/ | mixer_core, mixer_analog and the macro erdgilbertmixer, the levels above the leaves |
| layout/ | a Magic script for each drawn cell (mixer_core, lo_limiter, bias_mirror, mixer_analog) and the macro (erdgilbertmixer), the drawing helpers they share (draw.tcl), the plotter and the extraction configuration |
| rtl/ | wake_sequencer.sv |
| flow/ | the sequencer's configuration, constraints, pin placement and script for the stock OpenROAD flow |
| model/ | the real-number model mixer_rn.sv, the sweep bench and its Fourier meter |
| bench/ | ngspice decks, one per figure family, and the model's Icarus testbench |
| scripts/ | Tcl measurement arithmetic and bench drivers, the Yosys script and its SPICE writer |
| tests/ | tcltest and Icarus tests, their inputs in tests/cases, planted faults in tests/faults |
| signoff/ | the sign-off configurations (the specification's rows, the drawn analog level and the drawn macro), the locked limits and the pending list |
| crossings/ | the configuration with the crossings of the specification's ranges, for runs outside CI |
| curves/ | the configuration with the datasheet's curve benches, for runs outside CI |
