# erdgilbertmixer datasheet

erdgilbertmixer is a double-balanced Gilbert-cell downconversion mixer for the 2.4 GHz ISM band, built as
a SKY130 hard macro. An RF at 2.45 GHz and an LO at 2.2 GHz give a 250 MHz IF. The RF drives an NMOS
differential pair with a res_high_po degeneration resistor between its sources, and an NMOS quad switched
by an on-chip CML limiter commutates its current into PMOS loads. A common-mode feedback loop holds the IF
at half the supply. A bias block fed from an external reference current sets every bias, and a power-down
pin parks the whole macro. A small sequencer on a 40 MHz clock brings the blocks up in order after
power-down is released, so the macro returns to full gain within 500 ns.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| RFP, RFN | input | RF gates, biased inside through 10 kohm each; drive from a balun with no DC path |
| LOP, LON | input | LO, AC coupled inside; -5 dBm from 50 ohm through a balun |
| IFP, IFN | output | IF, common mode near VDD/2, for 2 kohm and 0.25 pF differential |
| IREF | input | 50 uA reference current into the pin; shorted to VSS in power-down |
| PD | input | power-down, active high, asynchronous |
| CLK | input | 40 MHz sequencer clock; it may keep running in power-down |
| READY | output | high once the IF is released |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage | 1.71 | 1.80 | 1.89 | V |
| Temperature | -40 | 27 | 105 | C |
| RF frequency | 2.400 | 2.450 | 2.4835 | GHz |
| LO frequency | | 2.2 | | GHz |
| LO level, available from 50 ohm | | -5 | | dBm |
| Reference current into IREF | | 50 | | uA |
| Sequencer clock | | 40 | | MHz |
| IF load, differential | | 2 kohm and 0.25 pF | | |

The RF source is 50 ohm through a balun, and the gates then see the whole source EMF. Levels in dBm are the
source's available power, V_emf^2 / (8 x 50 ohm) for a peak EMF V_emf.

## Power-down and wake-up

While PD is high every bias sits at its off rail, IREF is shorted to VSS and the sequencer's clock is gated
off at its first gate. When PD falls, a two-flop synchroniser passes the release to a saturating counter,
and the enables rise on the counted clock edges below. While BIAS_EN is high and IF_EN still low, a clamp
shorts IFP to IFN, so the common-mode loop settles before the IF is released. Raising PD clears every
enable at once.

| Clock edge after PD falls | Enable | Time after PD falls, slowest phase (ns) |
|---|---|---|
| 2 | BIAS_EN: mirrors, replicas and the CMFB loop start, IF clamped | 73.5 |
| 6 | LO_EN: the limiter drives the quad | 173.5 |
| 12 | IF_EN and READY: the clamp opens | 323.5 |

The times are from the wake bench with PD falling 2 ns after a clock edge, which is the slowest phase. LO_EN
and IF_EN read 173.5 to 173.6 and 323.5 to 323.6 ns at the five corners in the sign-off run below, and BIAS_EN 73.5 ns at tt
in the wake curve's run. The gain 500 ns after the release is within 0.008 dB of its final value at every
corner. A supply that comes up with PD held low is safe, because every register state reaches all enables
high by edge 12 (start-state test over all 512 states).

## Characteristics

The figures come from `signoff run signoff/erdgilbertmixer.toml -j 4` at commit 15cfcb6, with the whole
analog level (core, limiter, bias block, RF gate bias, enable inverters and the wires between them)
simulated from its extracted layout (Magic's extraction with the fingers merged). They are taken from
that run's report (build/signoff/erdgilbertmixer/report.json) and the benches' printouts in the same
run. Min and max are over the five corners, and the corner that gives each is in brackets. The drawn
macro's power-down current is from `signoff run signoff/erdgilbertmixer_macro.toml` at commit e6fadac,
on the macro's own extraction (analog level and routed sequencer) at the five corners.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_cold | ss | 1.71 V | -40 C | high |
| ss_hot | ss | 1.71 V | 105 C | high |
| ff_hot | ff | 1.89 V | 105 C | low |
| ff_hot_lowv | ff | 1.71 V | 105 C | high |

| Parameter | Conditions | Min | Typ (tt) | Max | Unit | Specification |
|---|---|---|---|---|---|---|
| Voltage conversion gain, gate to IF | RF -30 dBm at 2.45 GHz, IF 250 MHz | 7.63 (ss_hot) | 10.01 | 10.01 (tt) | dB | at least 6 |
| Conversion gain over 10 mismatch samples | tt | 9.58 | | 10.36 | dB | at least 6 |
| Two-tone IIP3, available source power | 2.40 and 2.50 GHz, tones 10 dB below the intercept | 0.51 (ff_hot) | 0.76 | 1.06 (ss_cold) | dBm | at least -3, stretch +3 at tt |
| Fundamental compression | two tones at -13 dBm | 0.89 (ss_cold) | 0.97 | 1.04 (ff_hot) | dB | |
| Active power, IREF included | RF -30 dBm, LO running | 11.29 (ss_cold) | 12.58 | 13.85 (ff_hot) | mW | at most 15 at tt |
| IF common mode | RF -30 dBm | 0.850 (ss_cold) | 0.896 | 0.942 (ff_hot) | V | |
| CMFB phase margin | LO frozen in each state | 71.3 (ff_hot) | 76.1 | 76.9 (ss_cold) | deg | at least 55 |
| CMFB phase margin over 20 mismatch samples | tt | 73.6 | | 79.3 | deg | at least 55 |
| Gain 500 ns after PD release, distance from final | whole circuit with sequencer | 0.0002 (ff_hot) | 0.0005 | 0.0072 (ff_hot_lowv) | dB | at most 1 |
| Final gain, whole circuit with sequencer | after READY | 7.62 (ss_hot) | 10.01 | 10.01 (tt) | dB | at least 6 |
| Power-down supply current | LO and CLK running, IREF excluded | 0.8 (ss_cold) | 1.3 | 27.8 (ff_hot) | nA | at most 2 uA at ff_hot |
| Power-down supply current, drawn macro | LO and CLK running, IREF excluded | 0.9 (tt) | 0.9 | 776 (ss_hot) | nA | at most 2 uA (the project's own row) |
| LO at the quad gates, peak differential | LO -5 dBm | 0.661 (ss_hot) | 0.754 | 0.754 (tt) | V | at least 0.6 (the project's own row) |
| LO at the quad gates over 10 mismatch samples | tt | 0.716 | | 0.777 | V | at least 0.6 (the project's own row) |
| Gain drop beside a blocker | wanted -40 dBm at 2.45 GHz, blocker -12.05 dBm at 2.48 GHz | | 0.72 | | dB | 0.5 to 1.5 at tt (the project's own row) |
| DSB noise figure, estimate from .noise | quad frozen in each state, 250 MHz | | 13.9 | | dB | stretch, at most 12 |

The two-tone intercept is read at -19 and -13 dBm tones and then stepped up toward the level where the
tones sit 10 dB below it. Each IM3 product (100 and 400 MHz) is referred through the gain at its own IF, and
the figure is the lowest intercept read up to that crossing. The stretch goal of +3 dBm at tt is missed
(0.76 dBm), and so is the noise figure's (13.9 dB against 12 dB). Power at the four other corners is
printed by the conversion bench and not judged, because the specification sets it at tt alone. In power-down the
drawn macro draws 776 nA at ss_hot and 52.8 nA at ss_cold, where the run of the extracted analog level
with the synthesised gate-level sequencer reads 9.7 and 0.8 nA. Which node of the macro draws the
difference was not traced. The worst figure stays 2.6 times below the 2 uA limit.

The noise figure is an estimate. ngspice has no periodic noise analysis and its devices make no noise in a
transient, so the quad is held in each switching state, .noise gives the output noise referred to the
50 ohm source, and 10 log10(pi^2 / 8) is added for the folding of white noise by a square-wave LO. The worse
state counts. The tails are the largest contributors.

The same rows were also run at three crossings of the specification's ranges (slow and cold or hot with
low resistors at 1.71 V, fast and hot at 1.71 V). Every row holds there, with the gain between 8.37 dB (ff_hot_low)
and 11.17 dB (ss_cold_rlow) and the IIP3 down to -0.73 dBm at ss_cold_rlow (doc/crossings.md).

## Curves

The transistor curves are from `make curve-data`, which runs curves/curves.toml (the project's
configuration with three more benches) at tt with the whole analog level extracted. `make plots` draws them with scripts/plot_curves.tcl. Each table in doc/curves names the
command and commit that made it, and each plot carries the run and commit in a corner.

![Conversion gain against IF frequency](curves/gain_if.png)

Conversion gain from the gate to the IF, with the RF at -30 dBm swept from 2.25 to 2.65 GHz so that the IF
runs from 50 to 450 MHz (gain_curve bench, transistors, analog level extracted, tt). The gain falls with the pole
at the IF (loads, IF wiring and the 0.25 pF load), and a single pole near 313 MHz fits the curve within
0.05 dB from 50 to 450 MHz.

![Fundamental and IM3 against tone level](curves/two_tone.png)

IF amplitudes of two tones at 2.40 and 2.50 GHz against their level (level_curve bench, transistors, analog
level extracted, tt). The points are the fundamental at 200 MHz and the IM3 products at 100 and 400 MHz. The lines
are the real-number model from `make sweeps` at the same frequencies (100 MHz spacing in doc/sweeps.md),
with its parameters from the model bench at tt. The model's worse product (100 MHz) lies 0.6 dB above
the transistors' at -20 dBm tones and 1.4 dB above at -10 dBm. Its 400 MHz product lies 4.2 dB above
theirs at -20 dBm, because the model's cubic term has no memory and gives both products alike.

![IF amplitude after PD release](curves/wake.png)

IF amplitude at 250 MHz in 20 ns windows against the end of each window after PD falls, with the enable
edges dashed (wake_curve bench, the wake bench's deck with the sequencer RTL in d_cosim, transistors, analog
level extracted, tt). A small signal passes the closed clamp from LO_EN on, and the IF reaches its full
amplitude within 30 ns of IF_EN.

![Blocker desensitisation on the model](curves/blocker.png)

Gain drop of a -40 dBm wanted tone at 2.45 GHz against the level of a blocker at eight offsets inside the
band (blocker sweep of `make sweeps`, real-number model). The model has no memory ahead of its IF pole, so
the offsets fall on one curve. The wanted tone loses 1 dB beside a -12.1 dBm blocker (doc/sweeps.md).

The transistors lose less. On the extracted analog level at tt, a 2.48 GHz blocker at the model's 0.5, 1
and 2 dB levels (-15.05, -12.05 and -9.41 dBm) takes 0.35, 0.72 and 1.33 dB off the wanted tone (`make
blocker`, doc/curves/blocker_transistor.txt, commit c5d4a76). The model is therefore pessimistic, by up to
0.67 dB at the 2 dB level, because its cubic term is fitted to the worse of the two IM3 products and has no
memory ahead of the IF pole.

## Layout

![Macro layout](erdgilbertmixer_layout.png)

The macro (layout/erdgilbertmixer.tcl, `make layout`) is the drawn analog level with the routed wake-up
sequencer in its north-east corner, 165.42 x 260.15 um (43,034 um2). The Gilbert core sits in the middle,
the LO limiter south of it on the same axis and the bias block to the east, with the enable inverters
beside it. The sequencer comes from the stock OpenROAD flow on a 38.64 x 48.96 um die, with its pins fixed
and its east edge on the macro's. The RF, LO and IF pairs lie symmetric about the core's axis, at the south
and north edges, and the digital pins are on the east edge, away from the RF.

The pins below are from the built LEF (build/layout/erdgilbertmixer.lef, commit b58a40a), in um from the
macro's lower-left corner. Every pin reaches the macro's boundary. The LEF covers the rest of each layer
from li1 to met5 as obstruction, so no routing may pass over the macro.

| Pin | Direction | Layer | Lower left | Upper right |
|---|---|---|---|---|
| VDD | inout | met5 | 108.92, 0.00 | 115.02, 1.60 |
| VSS | inout | met5 | 101.02, 0.00 | 107.32, 1.60 |
| RFP | input | met5 | 44.52, 0.00 | 46.12, 1.60 |
| RFN | input | met5 | 49.72, 0.00 | 51.32, 1.60 |
| LOP | input | met3 | 25.02, 0.00 | 25.82, 0.80 |
| LON | input | met3 | 70.02, 0.00 | 70.82, 0.80 |
| IFP | output | met5 | 32.37, 258.55 | 33.97, 260.15 |
| IFN | output | met5 | 61.87, 258.55 | 63.47, 260.15 |
| IREF | input | met4 | 164.62, 138.93 | 165.42, 139.33 |
| PD | input | met3 | 164.62, 248.78 | 165.42, 249.08 |
| CLK | input | met3 | 164.62, 235.18 | 165.42, 235.48 |
| READY | output | met3 | 164.62, 221.58 | 165.42, 221.88 |

| Cell | Drawn by | Size (um) | Area (um2) |
|---|---|---|---|
| erdgilbertmixer, the macro | layout/erdgilbertmixer.tcl | 165.42 x 260.15 | 43,034 |
| mixer_analog, the analog level | layout/mixer_analog.tcl | 165.42 x 260.15 | 43,034 |
| mixer_core | layout/mixer_core.tcl | | 15,482 |
| lo_limiter | layout/lo_limiter.tcl | | 8,551 |
| bias_mirror | layout/bias_mirror.tcl | | 6,437 |
| wake_sequencer, routed block | the stock flow (`make flow`) | 38.64 x 48.96 | 1,892 |

The macro's area is signoff's figure from `signoff run signoff/erdgilbertmixer_macro.toml`, where it is
DRC clean in the kit's KLayout deck and in Magic and matches spice/erdgilbertmixer.spice, joined with the
flow's final gate-level netlist, in LVS. The other areas are from `signoff run signoff/mixer_analog.toml` at
commit be0f475, where every cell of the analog level passes the same checks.

## Real-number model

model/mixer_rn.sv is a real-number SystemVerilog model of the macro for system simulation. It covers the
conversion gain with the quad's switching efficiency, the cubic term with a clip level, the IF pole and the
enables, and its IF changes on every input event, so its inputs should be driven every 1 or 2 ps.

| Port | Type | Function |
|---|---|---|
| rf | real in | differential gate voltage (V) |
| lo | real in | LO; only its sign counts |
| bias_en, lo_en, if_en | logic in | the sequencer's enables |
| if_out | real out | differential IF voltage across the load (V) |

| Parameter | Unit | Meaning |
|---|---|---|
| GM_ETA | A/V | conversion transconductance with the switching efficiency; the IF short-circuit current at the IF is (2/pi) GM_ETA times the gate amplitude |
| R_P, C_P | ohm, F | one IF side to AC ground, the IF load included |
| R_CLAMP | ohm | IFP to IFN while IF_EN is low |
| A3, V_CLIP | 1/V^2, V | cubic term and clip level of the gate voltage |
| TAU_LO | s | rise of the conversion after LO_EN |

The defaults are the parameters read at tt (GM_ETA 5.167 mS, R_P 612.3 ohm, C_P 826.1 fF, R_CLAMP
260.8 ohm, A3 2.900 /V^2, V_CLIP 339.0 mV, TAU_LO 5 ns). The model bench reads them afresh at each corner
from runs of the extracted analog level and compares the model with the transistors in the same sign-off
run as the characteristics above.

| Figure | Min | Typ (tt) | Max | Unit | Specification |
|---|---|---|---|---|---|
| Model gain, gate to IF at 250 MHz | 7.64 (ss_hot) | 9.97 | 9.97 (tt) | dB | |
| Model gain against the transistors, distance | 0.009 (ss_hot) | 0.037 | 0.037 (tt) | dB | at most 0.5 |
| Model IIP3 at -19 and -13 dBm tones, the lower | 0.50 (ff_hot) | 0.75 | 1.05 (ss_cold) | dBm | |

The blocker and close two-tone sweeps of doc/sweeps.md run on this model (`make sweeps`, about 10 minutes
on two cores). A -40 dBm wanted tone loses 1 dB beside a -12.1 dBm in-band blocker at every offset, and
the close two-tone figure is 0.60 dBm at every spacing from 1 to 100 MHz.
