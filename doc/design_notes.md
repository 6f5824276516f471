# Design notes

Each note is a failure met while building the first circuit, with its cause and the fix. Figures are
from the schematic, and each names the bench and corner that gave it.

## Gain stage and quad

- **Gain 5.8 dB at tt with R_deg near 210 ohm.** A scratch transient with ideal loads gave 1.95 V/V.
  The frozen-LO AC run showed an effective transconductance of 2.9 mS, because body effect and the
  gm device's own ro (530 ohm at a Vds of 0.18 V) cut gm to about 16 mS. R_deg went to 135 ohm
  (W=5 L=0.8), and later to about 115 ohm (W=5 L=0.5) when ss_hot read 6.22 dB on the conversion
  bench against the 6.7 dB we budget there before extraction. ss_hot then read 6.83 dB.
- **Tail mirror 10 % low.** A plain diode reference sits at Vds = Vgs (0.75 V) while the tails sit near
  0.22 V, so the tails carried 1.8 mA. The reference unit now has a gm replica stacked on its drain,
  with its gate on VRFCM, so its Vds equals the tails' own source level. The tails now carry 1.95 mA.
- **Quad widened from W=30 to W=45.** The conversion gain at ss_hot rose from 6.83 to 7.39 dB and at tt
  from 8.86 to 9.07 dB (conversion bench, schematic). The LO replica in the bias block follows, at
  W=2.25 for 50 uA. The limiter still gives 0.69 V peak differential at ff_hot into the wider quad
  (limiter bench).

## Loads and CMFB

- **PMOS unit L=0.35 gave 3.5 kohm a side at ss_cold**, below the 4 kohm floor. L=0.5 with W=3 a finger.
  W=2 a finger left only 65 mV above Vdsat under the IF crest at ss_hot, hence W=3.
- **Amplifier output in triode at ss_cold** with VBP at 0.24 V. The steered share went from 20 to 28
  fingers, which lifts VCMFB to 0.33 V there.
- **nfet_01v8 input pair left the tail about 0.1 V at ss_cold.** The pair is now lvt in weak inversion.
- **Uncompensated loop: 9 degrees at 320 MHz.** A grounded cap on VCMFB would need about 100 pF and slew
  for microseconds at wake. Miller capacitors from VCMFB to each IF node, with a 20 kohm nulling
  resistor each, replace it.
- **Margin fell from 75 to 57 degrees once the real stage sat below the loads.** The first loop bench
  fed the quad from ideal 2 mA sinks. With the gm stage, tails and bias block in place, ff_hot read
  57.06 degrees. The Miller capacitors grew from 5 x 5 um to 6 x 6 um (72 fF), and the margin is now 68.3
  to 75.3 degrees over the corners and 71.1 degrees at worst over 20 mismatch samples (cmfb_loop bench).
- **nfet_01v8 clamp had 3.9 kohm on at mid-supply at ss_cold.** The clamp uses lvt devices (540 ohm).
- **VREF from the 39 kohm divider followed the loop through the pair** and cost 7 degrees. 0.2 pF on VREF
  inside the amplifier fixes it.

## LO limiter

- **Pair in triode at ss_hot** with loads of L=3 and a W=20 pair. Loads L=2.25, pair W=40.
- **ff_hot binds, not ss_hot,** because res_high_po is low there. The load length balances the two.
- **A 2.7 kohm quad-gate bias resistor shunted the load through the coupling cap** and cost 5 % of the
  swing. It is now 10 kohm.
- **Quad-gate common mode dropped to about 0.3 V when the limiter was enabled.** The limiter's output
  common mode stepped down by I R / 2 and the coupling caps passed it to the quad gates, which recovered
  through 10 kohm in about 100 ns at ss_hot. The tail is now steered rather than switched. While LO_EN
  is low it runs through a second pair (M5, M6, gates on EN_B) into both loads, so the output common
  mode is the same before and after the enable.
- **Steering moved the step to BIAS_EN, and VLOCM took 250 ns to recover.** VLOCM came from a 50 uA
  replica that had to recharge about 4.5 pF of coupling caps. The LO replica branch now runs 200 uA, and
  the quad-gate common mode settles before LO_EN (1.41 V at LO_EN against 1.50 V final at ss_hot, rising
  with no dip, from a scratch copy of the wake bench).
- **Lifting the quad gates put the limiter pair in triode at ss_hot** (0.61 V of LO at the quad gates
  with the inputs on VLOCM). The limiter inputs now sit on the replica level itself (VLICM), 0.16 V
  below VLOCM, and the tail runs 2.3 mA for the wider quad.

### Swing with the LO wiring estimated

The wiring between the limiter and the quad is estimated in the subcircuit lo_wiring of
spice/mixer_analog.spice, and the limiter bench instantiates the same subcircuit, so the two can't drift
apart. Each estimate gives its reason there. In short, each limiter drain carries 16.5 fF (the output
MIM's met3 bottom plate, which the kit's cap_mim_m3_1 model leaves out, and its strap), each quad-gate
line 12 fF of met4 and 1 fF to the other line, and each LO pin the input MIM's bottom plate. The
limiter's drains are ports (OP, ON) so that the level above can load them. We aim for 0.65 V at every
corner and crossing with these estimates, because the limiter's own extraction will cost more.

The attempts below are limiter bench runs at the five corners and the three crossings
(`signoff sim signoff/erdgilbertmixer.toml limiter`, and `crossings/crossings.toml` for the crossings),
with the core extracted and the limiter and bias block from their schematics.

| Attempt | Commit | Change | lo_amplitude_v at the worst points | Limiter current at tt |
|---|---|---|---|---|
| 0 | 2d72c8f | none, 20 fF on each quad-gate line | 0.598 V ff_hot_lowv, 0.614 V ff_hot_low, 0.642 V ss_hot | 2.193 mA |
| 1 | 04655a7 | wiring estimated in lo_wiring | 0.579 V ff_hot_lowv, 0.593 V ff_hot_low, 0.623 V ss_hot and ss_hot_rlow | 2.195 mA |
| 2 | 2a15ba3 | pair W=60 L=0.18, enable switch W=80, dump pair W=4, input MIMs 30 um, loads L=1.7, 60 tail units | 0.693 V ss_hot, 0.713 V ss_hot_rlow, 0.730 V ff_hot_lowv | 2.530 mA |
| 3 | 699f229 | inputs biased from taps across their own loads, input MIMs 32 um, 56 tail units | 0.693 V ss_hot_rlow, 0.695 V ss_hot, 0.716 V ff_hot_lowv | 2.512 mA |

With attempt 3 the bench reads 0.790, 0.780, 0.695, 0.762 and 0.716 V at tt, ss_cold, ss_hot, ff_hot and
ff_hot_lowv, and 0.745, 0.693 and 0.725 V at ss_cold_rlow, ss_hot_rlow and ff_hot_low. The limiter draws
0.32 mA more than before at tt, and the conversion bench reads 12.70 mW of active power there, against
12.11 mW with attempt 0 (`signoff sim signoff/erdgilbertmixer.toml conversion --corner tt`).

- **0.579 V at ff_hot_lowv once the wiring was estimated.** At the hot corners the pair worked deep in
  triode at the output trough, and the tail in triode under it. In a copy of the bench deck with probes
  on the limiter's nodes (commit 04655a7, ff_hot_lowv), the output common mode sat at 0.71 V against an
  input common mode of 1.02 V, the output trough fell to 0.39 V while the gate crest reached 1.19 V, and
  the tail had 0.13 V across it. An .op of the same circuit with the LO at rest gave the tail a Vdsat of
  0.155 V, so it carried 2.07 mA (the bench's limiter_current_ma) of its nominal 2.7 mA. An AC run
  of that copy at 2.2 GHz, with the tail enabled and the LO source at rest, put 213 fF and 2.25 mS on
  each drain. The quad through its MIM is 154 fF of that, and the pair's ro at L=0.15
  (1.1 mS) shunts the drain as much as the load does. Attempt 2 lengthens the pair to L=0.18 for its
  ro, shortens the loads to lift the output common mode, widens the enable switch so the tail gets
  the room, shrinks the dump pair, and enlarges the input MIMs, since the input swing sets how fully the
  pair steers the tail.
- **The limiter moved with the quad's bias level.** With attempt 2 the pair's inputs sat on VLICM,
  which hangs 0.27 V below VLOCM on the LO replica. A copy of the bench deck with a 0.1 V source in
  series with the limiter's VINCM (commit 2a15ba3) read 0.617 V at ss_hot with VLICM 0.1 V higher,
  where the pair went deeper into triode, and 0.625 V at ff_hot with it 0.1 V lower, where the tail
  starved. VLICM also rises where the resistors are high (1.09 V at ss_hot against 1.04 V at tt),
  because the replica's source resistor is res_high_po, while the limiter's output common mode falls
  there. Attempt 3 takes each gate's bias from a tap at 0.78 of the load drop below VDD, on a 20 kohm
  divider across the loads, so the inputs follow the outputs' common mode and VDD. Each gate takes the
  tap of its own device's drain, so the DC loop is negative. The dividers carry part of the tail
  current and add no supply current.

With attempt 3 a move of VLOCM reaches the limiter only through the quad's gate capacitance. A copy of
the bench deck with a 0.1 V source between VLOCM and the limiter's quad-gate resistors (commit 699f229)
reads 0.680 V at worst with VLOCM 0.1 V higher (ss_hot) and 0.701 V with it 0.1 V lower (ss_hot_rlow).
The same copy with probes gives these levels over 100 to 120 ns (averages, with the trough a minimum and
the crest a maximum):

| Point | Output CM (V) | Output trough (V) | Input CM (V) | Gate crest (V) | Pair sources (V) | Tail (V) |
|---|---|---|---|---|---|---|
| tt | 0.987 | 0.546 | 1.162 | 1.330 | 0.294 | 0.260 |
| ss_cold | 0.894 | 0.455 | 1.070 | 1.239 | 0.196 | 0.168 |
| ss_hot | 0.847 | 0.457 | 1.033 | 1.203 | 0.191 | 0.152 |
| ff_hot | 1.105 | 0.678 | 1.274 | 1.441 | 0.407 | 0.358 |
| ff_hot_lowv | 0.822 | 0.422 | 1.012 | 1.181 | 0.198 | 0.158 |
| ss_cold_rlow | 1.060 | 0.633 | 1.200 | 1.368 | 0.303 | 0.269 |
| ss_hot_rlow | 0.994 | 0.601 | 1.149 | 1.317 | 0.281 | 0.234 |
| ff_hot_low | 0.888 | 0.481 | 1.065 | 1.233 | 0.238 | 0.195 |

The pair still reaches triode at the output trough at the slow and fast corners with resistors high,
and the tail sits near its Vdsat there, which is where the swing is lowest.

Checks with attempt 3 (commit 699f229, extracted core):

| Bench | Corner | Figure |
|---|---|---|
| wake | tt | quad_gate_cm_min_v 1.209 V, gain_error_db 0.0001 dB, final_gain_db 9.141 dB |
| wake | ss_hot | quad_gate_cm_min_v 1.194 V, gain_error_db 0.003 dB, final_gain_db 7.063 dB |
| powerdown | ff_hot | supply_current_ua 0.0255 uA |
| conversion | tt, ss_hot, ff_hot, ff_hot_lowv | gain_db 9.133, 7.080, 8.503, 5.658 dB (9.238, 7.208, 8.227, 5.471 dB with attempt 0) |
| conversion | ss_cold_rlow, ss_hot_rlow, ff_hot_low | gain_db 10.991, 9.257, 6.757 dB (11.040, 9.297, 6.569 dB with attempt 0) |

The larger LO costs about 0.1 dB of conversion gain at tt and ss_hot and gives about 0.2 dB at
ff_hot_lowv and ff_hot_low, where the gain is lowest.

## Sequencer

- **Icarus 13 reads $isunknown of a concatenation as 1** even when every bit is known. The reset test
  copies the outputs into a vector first.
- **A PD that starts high makes no posedge in Icarus.** The tests drive PD from X to 1 at 1 ns.
- **Yosys chose low-power isolation cells for the clock gate** and eight separate PD inverters. The
  lpflow and probe cells are excluded, as the stock flow does.
- **The start-state test flagged 48 states** whose unreachable synchroniser value 10 shows every output
  high for one edge and then restarts the wake. The check is that every output is high for good by
  edge 12.
- **The stock flow never returned from its final report.** The clock tree builder had added a dummy
  load whose output has no net, and the report's image step stopped on it (GUI-0111) and waited. The
  flow now builds the tree without dummy loads (`-dont_use_dummy_load` in CTS_ARGS), and finishes in
  about a minute on two cores.
- **Padding for the tie cell was first given as Liberty cells**, which the detailed placer does not
  take (DPL-0039). It takes master names.
- **The LO-enable fault first came back as a bench with no value.** The sequencer bench command copied
  the end of the testbench's log to stderr when checks failed, and that end holds the testbench's own
  FATAL verdict, which signoff took as the command failing. The command now names the log instead, and
  the fault reads 9 failed checks (signoff run at commit 9a3021f).

## Benches

- **The two-tone level walked upward.** IM3 grows at 1.4 to 1.5 dB a dB near the test level instead of
  3, because the envelope at IIP3 - 10 dB reaches the point where one gm device cuts off. A plain
  update (tone = IIP3 - 10) had not settled after four runs at tt. A secant step on tone - (IIP3 - 10)
  settles within 0.5 dB at tt, ss_cold and ff_hot.
- **The level search read a flattering intercept.** Near clipping the intercept rises with the tone
  level, so the search that climbed until the tones sat 10 dB below it settled at -4.77 dBm tones on
  5.44 dBm at tt, and found no level at all at ss_hot. The bench now reads at -19 and -13 dBm and steps
  up at most three times toward the level where IIP3 - 10 dB meets the tone, and reports the lowest
  intercept read up to that crossing (twotone bench, schematic: 2.47 dBm at tt, 1.01 dBm at ss_hot).
- **noise: the second .noise run is not plot noise3** after a reset. The deck writes each table right
  after its own run.
- **A measure after linearize found no vector**, because linearize makes a new plot. The averages are
  taken in the Tcl post scripts.
- **cmfb_loop stopped at "unknown subckt cmfb_amp" once mixer_core became one cell.** The deck placed
  the core's four leaves itself and broke the loop inside them, but signoff gives a deck only the listed
  cells that it instantiates, and the extracted core will define no leaves at all. The loop is now broken
  between the core's VCMFB and VSTEER ports around one mixer_core, and the margins are unchanged
  (71.33 degrees at tt, 65.55 at ff_hot, cmfb_loop bench, schematic).
- **powerdown printed its figure but the row read "not measured".** The current is about 1 nA
  (0.00114 uA at tt), which signoff takes for a figure printed without its prefix. The bench now lists
  supply_current_ua in as_printed.

## Layout

The core is drawn by layout/mixer_core.tcl (`make layout`), and these figures come from
`signoff run signoff/mixer_core.toml`, with the core extracted by Magic and the limiter and bias block
from their schematics.

- **R_deg at L=0.5 failed Magic's DRC.** The generator draws the P+ poly body 0.16 um shorter than L, and
  a 0.34 um body is under the 0.35 um minimum width (P+ poly.1a). R_deg is now W=5 L=0.52, about 1 %
  more resistance.
- **The quad's nf=9 does not split into two equal units**, so a common centroid of four devices was not
  possible. The quad was W=45 in 10 fingers of 4.5 um at first, and is W=60 in 12 fingers now, two
  units a device, placed ABCD DCBA between two dummies.
- **Conversion gain fell by 0.6 to 0.7 dB after extraction** of the first circuit's core (8.46, 8.58, 6.70 and 7.31 dB at tt,
  ss_cold, ss_hot and ff_hot, against 9.07, 9.16, 7.39 and 7.76 dB on the schematic). The loss is the
  wiring on the IF nodes, about 138 fF each, a third of it to VDD. With
  every extracted capacitor on IFP and IFN taken out, the conversion bench reads 9.12 dB at tt. Keeping
  the IFP and IFN tracks 0.9 um apart over the load rows, and apart in the other rows, cut their
  mutual capacitance from 27.5 to 18.7 fF and gave back 0.07 dB. ss_hot keeps 0.70 dB of margin.

- **The IF nodes still carried about 149 fF of wiring each**, which put the IF pole near 270 MHz. Most
  of it sat in the device rows rather than in the long trunks. Every source and drain strip had m1 over
  its whole finger, so each IF track over the load rows and the quad crossed VDD, DP or DN metal at every
  finger. The IFP and IFN tracks also ran side by side along both load rows, and their strips faced each
  other across the gaps between load units. These changes brought the IF wiring down:
  - The loads are a cross-coupled pair of half rows (CAAABBBD over DBBBAAAC), with VDD on the outer
    strips, so an IF track spans half a row and the two IF tracks overlap only where a row-2 track
    reaches its trunk.
  - The generator's contact coverage (viadrn, viasrc) gives each strip m1 only near its own track. VDD
    keeps the bottom quarter of the load fingers and the IF drains the part under their track. In the
    quad, IFP keeps the top quarter, IFN the bottom quarter and DP and DN the middle. The PMOS clamp
    keeps the lower part next to its tracks.
  - The IF tracks over the loads are 0.4 um wide and 0.9 um apart. The IF trunks are 1 um wide and run
    just outside the amplifier rows, whose p-tap ring has no wide straps on the sides they pass.
  - The IF bypass caps sit beside the resistors, and the PMOS clamp is at the west end of its row, so
    IFP and IFN each carry one long clamp track.

  The figures below are Cw* sums from the extracted layout (Magic's netlist that `make extract`
  writes before it merges the fingers).

  | Wiring capacitance | Before | After |
  |---|---|---|
  | IFP, total | 149.0 fF | 78.6 fF |
  | IFN, total | 145.3 fF | 79.4 fF |
  | IFP to IFN | 21.0 fF | 6.4 fF |
  | IFP to VDD | 44.4 fF | 19.2 fF |
  | DP and DN, total | 87.3 and 86.2 fF | 75.0 and 74.2 fF |
  | SP and SN, total | 158.8 and 150.4 fF | 158.8 and 150.4 fF |

  The conversion bench at ss_hot with the extracted core reads 7.13 dB, against 6.75 dB before the change
  (`signoff sim signoff/mixer_core.toml conversion --corner ss_hot`). The other corners were not rerun.
  What is left on IFP lies mostly inside the load fingers, where the local interconnect of each drain
  runs beside two VDD strips and two gates (VBP 10.3 fF, VSTEER 5.5 fF), and in the quad (DP 8.1 fF,
  DN 5.2 fF). The NMOS clamp keeps full m1 strips, because shortening them left a notch under the m1
  spacing rule.

## IIP3 at ss_hot: three attempts with the level search

These attempts were made with the old level search, which looked for the level 10 dB below the intercept
and never found one at ss_hot. The reading rule that replaced it gives a figure at every corner.

| Attempt | Change | ss_hot runs (tone dBm: IIP3 dBm) | Result |
|---|---|---|---|
| 1 | secant search, R_deg 135 ohm, quad W=30 | -13: 1.51, -8.49: 4.37, -0.69: 10.70, 6.68: 18.40 | no settled level |
| 2 | R_deg 115 ohm | -13: 1.00, -9.00: 3.52, -2.23: 9.30, 8.27: 20.66 | no settled level |
| 3 | quad W=45 for more headroom at the IF trough | -13: 1.35, -8.65: 3.52, -4.31: 7.22, 5.99: 17.51 | no settled level |

## Headroom at the two-tone test level

With -13 dBm tones the first circuit left the gm devices out of saturation by up to 81 mV and the tails
by up to 28 mV (ss_hot with resistors low). `make headroom` reads Vds - Vdsat of every stack device
over two envelope periods at the four corners and the three crossings, on the schematic. Two instants
bind. At the LO crossing both switches of a side carry half the current with their gates at VLOCM, so DP
dips to VLOCM - Vgs(I/2). At the IF trough the conducting switch is in triode and DP follows the IF
node down. Lifting the quad gates helps the first and hurts the second, and a deep triode costs gain
and IIP3 because the IF swing then steers the switch current.

Each attempt below is a `make headroom` run at all seven corners and crossings, with the conversion
bench at ss_hot (schematic). Margins are the least over the seven.

| Attempt | Change | Tail margin | gm margin | Gain at ss_hot |
|---|---|---|---|---|
| 0 | first circuit, with the limiter steered | -28.3 mV | -80.8 mV | 7.57 dB |
| 1 | quad gates lifted 0.1 V (replica resistor) | -20.6 mV | -38.5 mV | 6.94 dB |
| 2 | lift taken back, tails and tail unit L=0.15 | 35.2 mV | -81.1 mV | 7.76 dB |
| 3 | tail source level 30 mV lower, quad gates 50 mV higher | 18.1 mV | -43.7 mV | 7.71 dB |
| 4 | gm devices W=180 | 21.5 mV | -35.4 mV | 8.05 dB |
| 5 | quad gates 50 mV higher | 23.5 mV | -17.1 mV | 7.58 dB |
| 6 | quad W=60 | 24.7 mV | 4.5 mV | 7.49 dB |
| 7 | limiter inputs on VLICM, quad gates 0.2 V above it | 25.7 mV | 18.1 mV | 7.32 dB |
| 8 | quad gates 0.16 V above VLICM | 24.2 mV | 4.4 mV | 7.74 dB |
| 9 | limiter inputs 0.27 V below the quad gates at the same quad-gate level, IF wiring reworked | 23.7 mV | 5.9 mV | 7.69 dB (7.21 dB extracted) |

Attempt 7 read IIP3 at -0.31 dBm at ss_hot (twotone bench), below the 0 dBm we aim for, so attempt 8
gives back some of the lift. With attempt 8 the twotone bench reads 1.73, 1.07, 0.38 and 1.90 dBm at tt,
ss_cold, ss_hot and ff_hot, against 2.47 and 1.01 dBm at tt and ss_hot before. The stack now stays in
saturation, but the intercept at tt fell because the quad works deeper in triode at the IF trough.
The conducting switch sits 154 to 220 mV below Vdsat there, which the plan allows while its gm device
stays saturated. The lowest gain on the schematic is at the fast, hot, low-supply crossing (7.04 dB with attempt 8).

Attempt 9 was the circuit of commit 6cde875. With the core extracted, IIP3 reads 0.43 dBm at ss_hot and
at least 0.94 dBm at the other corners, but -0.44 dBm at ss_cold_rlow, and the gain reads 6.57 dB at
ff_hot_low (doc/crossings.md). Both meet the specification's rows and miss what we aim for (0 dBm and
6.7 dB), so the item stays in signoff/pending. The quad-gate lift trades one against the other: at
ff_hot_low the gain read 7.72, 7.42 and 7.04 dB on the schematic with lifts of about 0.03, 0.1 and
0.16 V, while the gm margin at ss_hot_rlow went negative below about 0.16 V.

## Gain at the IF port

The fifth corner, ff_hot_lowv (ff, 1.71 V, 105 C, resistors and capacitors high), read 5.47 dB of gain
with the core extracted at commit 6cde875. The model bench splits the gain into Gm_eta and the IF port a
side, Gc = (4/pi) Gm_eta |R_P parallel C_P|, and with the 1 kohm and 0.5 pF of the IF load taken out of
R_P and C_P we get the core's own port, R_own and C_own. At ff_hot_lowv R_own was 704 ohm against
1.39 kohm at tt. Two things set it.

- **The gm devices' output resistance.** At L=0.15 a gm device has 364 ohm of ro at 2 mA with 0.33 V
  across it at ff_hot_lowv (gm/gds of 8), and 776 ohm at L=0.18 with the same W and gm. These are DC
  runs of one device at that corner with its source at 0.22 V. While the conducting switch is in
  triode at the IF trough it does not cascode the gm device, so the IF port sees this ro. L=0.25 at a
  width for the same gm gave no more gain, because its drain and gate capacitance grow faster.
- **The quad in triode at the LO crest.** The conducting switch stays saturated only while
  VLOCM + A - Vth < V(IF), with A the LO amplitude a side. VLOCM came from drops on R2 and R5 of the
  bias block, and those rise 14 % at the resistor-high corners. So ff_hot_lowv had the highest VLOCM
  (1.395 V against 1.359 V at tt) where its devices needed the least, and the quad's drains dragged DP
  and DN along with the IF nodes. Then the capacitance of DP and DN is commutated between the IF sides
  at twice the LO, which is the half of the loss that the frozen-LO port does not show. 50 fF more on
  each of DP and DN cost 0.37 dB of gain at tt and at ff_hot_lowv, against 0.10 to 0.16 dB for 50 fF
  on each IF node (schematic conversion runs).

The needed lift follows temperature, not the resistor corner. Sweeping R5 over four values and reading
`make headroom` at every corner and crossing, the quad gates need 0.18 V above the old replica level at
the cold points, 0.22 V at tt and 0.28 to 0.32 V at the hot ones for the gm devices to stay saturated
at -13 dBm tones, which is close to proportional to absolute temperature. R5 gave 0.26 to 0.39 V,
following the resistor corner instead. VLOCM now sits on a narrow quad replica (W=1.8 at 200 uA, about
seven times the switches' density at the LO crossing), whose extra Vov rises when hot or slow as the gm
devices' Vdsat does, and R5 is gone. The gm sources' level had the same fault: R1 put them at 0.14 to
0.24 V over the points, leaving the tails 15 mV at ss_hot_rlow and 80 mV at ff_hot_lowv. The VRFCM
diode is now narrower than a gm replica (W=2 against 6), and its extra Vov gives about 0.08 V of the
level, so R1 is half as long.

Each attempt below ran the model bench at ff_hot_lowv and ss_cold and the twotone bench at ss_cold, on
the extracted core with the limiter and bias block from their schematics, in scratch copies of the
commit named (`signoff sim signoff/erdgilbertmixer.toml model|twotone --corner C --samples 0`).
Gm_eta, R_own and C_own are at ff_hot_lowv.

| Attempt | Change | Gm_eta (mS) | R_own (ohm) | C_own (fF) | Gain ff_hot_lowv (dB) | Gain ss_cold (dB) | IIP3 ss_cold (dBm) |
|---|---|---|---|---|---|---|---|
| 0 | the circuit of 6cde875 (at 253f7a8) | 4.07 | 704 | 337 | 5.47 | 9.19 | 0.94 |
| 1 | gm devices L=0.18 | 4.39 | 799 | 340 | 6.61 | 9.43 | 0.73 |
| 2 | gm devices W=260 L=0.25 | 4.45 | 739 | 348 | 6.43 | 9.24 | 0.86 |
| 3 | 1, quad L=0.18 | 4.33 | 1120 | 341 | 7.53 | 9.49 | 0.51 |
| 4 | 1, VLOCM 0.07 V lower (R5 L=3) | 4.36 | 958 | 319 | 7.23 | 9.76 | 0.89 |
| 5 | gm devices W=240 L=0.18, VLOCM on a narrow replica, half of R1 (bd39fa0) | 4.54 | 899 | 324 | 7.37 | 9.55 | 1.21 |
| 6 | 5, quad L=0.18 | 4.50 | 1415 | 319 | 8.57 | 9.55 | 0.93 |
| 7 | 5, with the larger LO and the gm rows' wiring cut (92a943e) | 4.63 | 945 | 337 | 7.68 | 9.53 | 1.41 |

Attempt 3 lost the LO at ff_hot_lowv (0.563 V, schematic limiter bench) and gain at ss_hot (7.46 dB on
the schematic), because the longer quad needs more gate drive. Attempt 4 left the gm devices 34 mV out
of saturation at ss_hot_rlow at -13 dBm tones (`make headroom`). Attempt 6 read 6.93 dB at ss_hot and
0.561 V of LO at ff_hot_lowv. Attempt 5 is the circuit we kept, and attempt 7 adds the limiter that
holds 0.69 V of LO everywhere and the redrawn gm and tail rows.

- **The intercept at ss_cold_rlow is set by the IF swing.** With attempt 7 the intercept is at least
  0.55 dBm at the five corners, but the crossing ss_cold_rlow reads -0.64 dBm, with 11.11 dB of gain
  against 7.68 dB at ff_hot_lowv. At tt and the cold points the output-referred intercept (IIP3 plus
  gain) stays between 10.5 and 11.0 dBm, so there the input intercept falls as the gain rises. A
  schematic run with R_deg lengthened from 0.52 to 0.8 um lowered the gain at ss_cold_rlow by 0.6 dB and
  raised its intercept by 0.68 dB. The spread of 3.5 dB in gain comes from gm rising at cold and R_deg
  falling with the resistor corner, and a gain that does not rise at cold (a tail current that falls
  with temperature, for example) is the lever left. Capacitance on the gm sources also costs intercept
  (170 fF each cost 0.4 dB at tt, schematic), because it lowers their common-mode impedance at twice the
  RF, and the redrawn rows carry half of what they had.

The intercept at ss_cold_rlow was tried from several sides before the aim was left open. Tries a to c
are schematic runs of attempt 5 (0.32 dBm there on the schematic), try d of attempt 5 with the new
limiter (0.33 dBm), and tries e and f are the extracted runs of attempt 7 and the step before it.

| Try | Change | IIP3 at ss_cold_rlow (dBm) | Why not kept |
|---|---|---|---|
| a | VLOCM diode W=2.0 and W=2.2, less lift (schematic) | 0.19 and 0.15 | worse, and the gm devices left saturation at ss_hot_rlow |
| b | tails L=0.18, at W=400 and W=480 (schematic) | 0.31 and 0.22 | no better, and 0.5 dB less gain at ff_hot_lowv |
| c | R_deg L=0.56 (schematic) | 0.33 | no change |
| d | R_deg L=0.8 (schematic) | 1.01 | 0.6 dB less gain at tt and ss_cold_rlow, which would take ss_hot (7.54 dB extracted) below 7 dB |
| e | the limiter's larger LO (extracted) | -0.74 | kept (was -0.83) |
| f | the gm rows' wiring halved (extracted, with e) | -0.64 | kept |

## Drawn core

- **Short tails took gate contacts at both ends,** and the first layout shorted VBT to VSS where the
  source straps ran down to the ring through the bottom gate pads. The tails' sources now reach VSS on
  an m2 track over the row, tied to the ring's wide straps at both ends. The VSS riser to the amplifier
  moved west of the IFP trunk, since the narrower tail row no longer reached past it.
- **CMFB margin fell to 57.6 degrees at ss_hot on the extracted core** (55.97 degrees at worst over
  the mismatch samples), against 61.8 on the schematic. The extra IF and VSTEER wiring moved the
  loop's second pole down. The Miller caps went from 6 x 6 to 7 x 7 um, and the extracted margin is now
  67.5 degrees at worst (cmfb_loop, signoff run at commit a11cb53).
- **`signoff extract` checked the stale merged netlist** named by the configuration's `extracted` key
  and refused to write a new extraction, so a changed layout could never be extracted. The extraction
  now runs from layout/extract.toml, which has no such key.
- **The Miller-cap fault stopped building** once the core was extracted, because it changed the
  schematic alone and the extraction no longer matched it. The patch now changes the schematic and the
  layout script together, as a designer's slip in the cell would, and cmfb_loop catches it.
- **The limiter gave 0.596 V of LO at ff_hot_low** with the extracted quad as its load (crossings run
  at commit bc72c72). Its tail had too little headroom at 1.71 V under the lowered input level. The tail
  and its VBL unit are now twice as wide (0.614 V there, 0.642 V at worst over the corners).
- **Magic's per-finger netlist made a wake run 3.5 times slower** (10 min 46 s at ss_hot against 3 min
  3 s merged). The benches use the merged netlist through the `extracted` key.
- **The gm sources carried 168 fF of wiring each, half of it to VSS.** Every strip of the tail and
  gm rows had m1 over its whole finger, so each tail drain ran beside VSS metal and each gm source
  beside drain metal at every finger, and every m2 track over a row crossed the m1 of every strip.
  The tracks were also wide (about 3 um over the tails). In both rows a strip now has no m1 of its
  own. The row script contacts it through an mcon under each track of its net, and each net has two
  narrow tracks (0.5 um over the gm pair, 0.6 um over the tails) about half a finger apart. The
  bands of one side mirror those of the other. We first tried the quad's scheme, one band per net
  through the generator's contact coverage, and got within 4 fF of the same sums. But then a
  gm drain strip carries its current up to 7 um in local interconnect, which we estimate at 17 mV
  on average at 2 mA (12.8 ohm/sq, 0.17 um wide). Magic extracts no resistance, so the benches
  would not see it. The source trunks now pass just beside R_deg, and the source and drain trunks
  are 1 um wide.

  The sums below add the C elements of build/merged/mixer_core.spice by net (`make extract`), at
  commit dc08c1f and after the change at commit d5d4a08.

  | Wiring capacitance (fF) | Before | After |
  |---|---|---|
  | SP and SN, total | 168.4 and 159.3 | 79.2 and 72.1 |
  | SP to VSS | 84.9 | 37.2 |
  | SP to DP | 42.2 | 19.3 |
  | SP to SN | 17.2 | 7.3 |
  | SP to VBT | 11.2 | 9.3 |
  | DP and DN, total | 92.5 and 90.7 | 55.8 and 53.7 |
  | DP to DN | 15.0 | 7.6 |
  | DP to IFP | 8.1 | 8.1 |
  | IFP and IFN, total | 78.6 and 79.4 | 78.6 and 79.4 |

  What is left is mostly the generator's local interconnect. One generated gm or tail device
  extracted alone by Magic, with no m1 on its strips, has 0.61 fF between the two strips of each
  finger. That makes about 25 fF from a tail drain to VSS over 40 fingers and 15 fF from a gm source
  to its drain over 24. SN sits below SP because the outer units of each row are side A, whose tracks
  span the whole row.

  The figures below come from the extracted core with the limiter and bias block from their
  schematics, all with `--samples 0`: twotone from `signoff sim crossings/crossings.toml twotone`
  at the two crossings and from `signoff sim signoff/erdgilbertmixer.toml twotone` at tt, the gain
  from the conversion bench and the margin from cmfb_loop, both on signoff/erdgilbertmixer.toml.

  | Figure | Corner | dc08c1f | d5d4a08 |
  |---|---|---|---|
  | Two-tone IIP3 (dBm) | ss_cold_rlow | -0.83 | -0.67 |
  | Two-tone IIP3 (dBm) | ss_hot_rlow | -0.26 | -0.25 |
  | Two-tone IIP3 (dBm) | tt | 0.63 | 0.76 |
  | Conversion gain (dB) | ff_hot_lowv | 7.37 | 7.46 |
  | CMFB phase margin (deg) | ss_hot | 70.5 | 70.7 |

  The IIP3 at both crossings still misses the 0 dBm we aim for. At ss_hot_rlow the wiring on the
  sources was not what held it down.
- **The first contacts painted by the row script failed Magic's DRC** (mcon.1, a 10 nm sliver). The
  tails' strips lie on the 5 nm grid and the script snaps to 10 nm, so the mcon did not sit exactly
  on the local interconnect. The mcon is now painted on the strip's own edges.

## Drawn analog level

The limiter (layout/lo_limiter.tcl), the bias block (layout/bias_mirror.tcl) and the level that joins
them to the core (layout/mixer_analog.tcl) are drawn with the same helpers as the core
(layout/draw.tcl). The analog level is flattened and extracted whole, so the benches on mixer_analog see
every wire between the blocks. The wire-load estimates left spice/mixer_analog.spice.

### LO limiter

- **The first cut gave 0.611 V of LO at ss_hot** (limiter bench, limiter and core extracted, with the
  bench's 12 fF estimate of each line to the core), against 0.700 V with the limiter from its
  schematic. The kit's generator puts the drains on the outer strips, so each output carried twice the
  schematic's junction area (17.7 against 8.7 um2). CS now takes the outer strips and each output
  keeps one shared inner strip, which gave 0.642 V. Wider gaps between the pair's tracks and the
  enable lines moved 3 um from the output plate then gave 0.646 V at ss_hot, 0.737 V at tt and
  0.671 V at ff_hot_lowv. On the extracted analog level, where each line is drawn (6.3 and 6.8 fF),
  the conversion run reads 0.661 V at ss_hot.
- **DRC and LVS on the way:** the gate-bias via and the VLOCM line sat within the capm spacing
  (capm.11), and the gate resistor too close to the pair's ring (poly.9). The output-side tap resistor's
  riser crossed its own upper head and shorted it. M3's fingers alternate their gate contacts, so half
  of them sat on a second EN track that nothing reached; an EN trunk now joins both.

### Bias block

- **Active power rose to 14.49 mW at tt** (conversion bench) against 12.57 mW on the schematic. The
  tail reference M12 (W=10), its replica M11 and the VBL diode M14 had been split into narrower fingers
  for the rows, and the kit's models bin on finger width, so M12 no longer matched the tails' 10 um
  fingers and every tail ran more current. Those devices keep the schematic's single finger
  (12.55 mW). The reference mirror M0, M1 and M4 is drawn in two 2.5 um fingers each for its common
  centroid, so its schematic now says nf=2 as well.
- **The tail-reference fault no longer built** once its M6 was drawn with 2 um fingers, because the
  via pads of its VBT track stuck out past the shorter strips (met1.2). Each via over a row now keeps
  to its own strip, in every layout script.

### Analog level

- **scripts/merge_fingers.tcl stopped on `ps=1.63554k`.** Magic writes large values with a SPICE
  suffix, here for the shorted dummies whose source is the whole VSS net. The script reads suffixes
  now (test merge-suffix).
- **Magic's rules found 54 licon.11 errors in the inverters.** Flattening the kit cells lost their
  standard-cell marker, so their PMOS were judged as ordinary devices. The kit cells are placed after
  the flattening and stay instances.
- **CLAMP was shorted to VDD.** The script read the bias block's pins as merged bounding boxes, and one
  via stack landed in the VDD riser. Pins are now found by following the metal connected to each label.
- **The quad gates' common mode fell to 1.070 V at ss_cold and 1.099 V at ff_hot_lowv** on the
  extracted level (wake bench), against the 1.1 V of the quad_gate_common_mode row, where the core-only
  extraction had given 1.164 and 1.162 V. The dip comes 3 ns after LO_EN. LO_OFF falls one inverter
  before LO_ON rises, and an inv_1 took about a nanosecond to raise the gate of the limiter's 80 um
  enable switch. In that time the tail current has no path, the limiter's outputs rise by about 0.7 V,
  and then the tail node's charge pulls them below their level. The output MIMs carry the step to the
  quad gates, which recover through 20 kohm. The drawn limiter adds wiring on the enable line and the
  tail node, so the kick is larger than on its schematic. Moving the VBL and
  VLOCM tracks apart did not help (1.0699 V at ss_cold). Wake runs at ss_cold with the blocks
  extracted and the level from its schematic read 1.080 V with an inv_1 as the LO buffer, 1.140 V with
  an inv_2 and 1.168 V with an inv_4. The LO buffer is now an inv_4, and the extracted level reads
  1.164 V at ss_cold and 1.131 V at ff_hot_lowv.
- **Timing:** a wake run on the extracted level at ss_hot took 2 min 47 s of wall time and 162 s of
  CPU time (`signoff sim` at commit aa4783b's layout), about what the core-only extraction took, so the
  configuration was changed with no bench shortened.

## Drawn macro

layout/erdgilbertmixer.tcl places mixer_analog and the routed wake-up sequencer in one top cell, which
keeps the analog level's bounding box (43,034 um2). The sequencer goes through the stock flow on a
38.64 x 48.96 um die (`make flow`) that fits the analog level's free north-east corner, with the stock
sky130hd power grid. Its pins are fixed by flow/pins.tcl: PD, CLK and READY on the east edge, which is
the macro's own, and the three enables on the south edge above the analog level's enable lines. Magic
reads the block's DEF with the kit's cell layouts, and the script stops when a pin is not where
flow/pins.tcl puts it. The block's lowest met5 strap is VSS and the one above it VDD. The VDD strap
from the south edge carries on north to the VDD strap's height. VSS cannot pass the analog level's
VDD plate, so it crosses under the VDD strap on m4 at the south end and rises on its own m5 strap to
the lower one. LO_EN runs down the macro's east edge on m3.

- **The block landed 2.57 um east of its place,** and the VDD strap stopped 1.57 um short of the
  block's own (12 met5.2 errors in Magic). Magic keeps the DEF's die as the cell's fixed bounding
  box, and getcell aligns that box, while the placement helper had read the drawn extent, which starts
  2.57 um inside the die. The block is now placed by its origin.
- **A second run doubled every cell of the block** (22,818 errors in Magic's DRC). load read the first
  run's wake_sequencer.mag from build/layout, and def read added the DEF's cells on top of it. The
  script now deletes both of its cells before it draws.
- **The LEF's boundary sat 0.28 um inside the GDS** at the west edge (165.14 um wide against the GDS's
  165.42 um). Magic grows the poly resistors' implants (rpm, npc) only when it writes GDS, and the west
  LO limiter's poly resistors at the west edge reach past the drawn box that lef write takes. The script now sets the
  macro's boundary to the analog level's GDS extent (layout/gds_bbox.py) and stops when the written
  LEF's size differs from it.

## Real-number model

The model bench (`tclsh scripts/model.tcl`, bench `model`) reads the parameters of model/mixer_rn.sv
from runs of the extracted core at its IF port and then compares the model in Icarus with a
whole-circuit transient. The figures below are from `signoff sim signoff/erdgilbertmixer.toml model`
at commit 1964409, with the core extracted and the limiter and bias block schematic.

- **R_P and C_P from the frozen LO put the model 1.1 dB high.** With the quad held in one state,
  the IF port at 250 MHz reads 734 ohm and 838 fF a side at tt, and the composed gain came out
  10.35 dB against the transistors' 9.24 dB (0.9 to 1.6 dB high over the four corners). While the quad
  switches, each IF side is connected in turn to a source node (DP, DN) whose capacitance is seen at
  the RF, where the IF is carried by the LO, so it loads the IF far more than the frozen AC run shows.
  A 50 uA current at 250 MHz injected into the IF port with the limiter's own LO running reads
  582 ohm a side at tt. R_P and C_P now come from that run (bench/model_port.sp), the frozen run
  is kept for R_CLAMP and printed beside it, and the gain error is 0.011 to 0.024 dB over the corners.
- **The model's LO edges on the 1 ps grid put spurs near -65 dBc** at multiples of 200 MHz, since a
  2.2 GHz LO repeats on that grid only every 5 ns. Spurs at 100 and 400 MHz moved the model's IM3
  reading by about 3 %. The model now splits each step at the LO zero crossing found by linear
  interpolation, and the spurs fall to about -96 dBc.
- **The model's wake envelope leaked into the IM3 bins.** With TAU_LO = 5 ns from LO_EN at 0 ns the
  envelope still moves by 3e-4 over 40 to 60 ns, which added about 0.3 % to the IM3 products. The
  bench and the model tests read the model over 80 to 100 ns.
- **The clip level fitted on a memoryless sum missed the model's own intercept by 0.06 dB** at -13 dBm.
  A square-wave LO also converts the clipped two-tone's image band, so the seventh-order product at
  4 f1 - 3 f2 = 2.1 GHz reaches 100 MHz as well. The fit now brings both sidebands of the LO's first
  nine odd harmonics to the IF bin, and it agrees with the Icarus reading within 0.01 dB.
- **The first enable test passed on an empty window.** The testbench takes the first +from_ns it is
  given, and the test runner put its own default ahead of the test's. The runner now merges the
  arguments, and the check fails when its window holds no sample.

A3 is fitted to the worse IM3 product at -19 dBm, where the stack is weakly nonlinear, and V_CLIP puts
the model's worse intercept at -13 dBm on the transistors'. V_CLIP is bounded below by the -19 dBm
two-tone peak, so that the A3 fit stays clear of the clip, and above by the knee of x - A3 x^3. At
ff_hot the transistors' intercept rises from 1.51 dBm at -19 dBm to 1.97 dBm at -13 dBm, which a
compressive clip can't follow, so V_CLIP stays at the knee there and the model reads 1.51 dBm at both
levels.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| R_P, switching (ohm) | 582.1 | 581.7 | 511.7 | 520.0 |
| C_P, switching (fF) | 830.4 | 865.6 | 876.0 | 792.0 |
| R_P, frozen LO, mean of the states (ohm) | 733.9 | 725.9 | 674.0 | 707.2 |
| R_CLAMP (ohm) | 260.9 | 611.3 | 469.5 | 192.3 |
| GM_ETA (mS) | 4.899 | 4.951 | 4.320 | 4.636 |
| A3 (1/V^2) | 2.422 | 2.436 | 3.026 | 2.413 |
| V_CLIP (mV) | 271.6 | 259.4 | 269.9 | 371.7 (knee) |
| Transistor gain (dB) | 9.238 | 9.190 | 7.208 | 8.227 |
| Model gain (dB) | 9.216 | 9.170 | 7.232 | 8.217 |
| Gain error (dB) | 0.022 | 0.020 | 0.024 | 0.011 |
| Transistor IIP3, -19 and -13 dBm (dBm) | 1.50, 1.41 | 1.48, 0.94 | 0.53, 0.43 | 1.51, 1.97 |
| Model IIP3, -19 and -13 dBm (dBm) | 1.49, 1.40 | 1.47, 0.92 | 0.51, 0.42 | 1.50, 1.51 |

The IIP3 here is read at -19 and -13 dBm only, each the worse of the products at 100 and 400 MHz. It is
not the twotone bench's figure, which steps up toward the level 10 dB below the intercept.

## Model sweeps

- **IM3 of the model read 0.2 dB off at low tone levels** when the bench sampled the LO on the 1 ps
  grid and the model took the LO's sign at each sample. The edges then sit up to 0.5 ps off and repeat
  every 5 ns, which puts lines every 200 MHz at about -60 dBc beside a 2.2 GHz LO. A 2.50 GHz tone mixed
  with the 2.6 GHz line lands on the 100 MHz IM3 product, and the same happens at every spacing. The
  sweep bench first flipped the LO at its exact zero crossings. Once the model split each step at the
  LO's interpolated zero crossing, the bench went back to sampling a sine LO on the RF's grid, as the
  other model benches do.
- **The first blocker sweep took 10 minutes** in Icarus, at 32 k steps a second. A function call per
  sample and a loop over the tones in the Fourier sums cost several times the arithmetic. The phases
  are now computed inline and the meter's tones are unrolled, and the blocker sweep takes 3 minutes.

## CI time

CI may get two cores and has two hours, and we hold the whole of `.ci/run` to 150 CPU-minutes. `.ci/run`
now prints its CPU time (user and system, children included) beside its wall time. The parts below were
measured on the sources of commit 8f39e06 on this machine, each under `/usr/bin/time -v`, with two jobs
for the sign-off runs (`signoff run CONFIG -j 2`). The circuit changed after that commit, so the
absolute figures have moved. What they record is each bench's share. The macro's run
ended in SIGNOFF FAIL, with four rows missed at ff_hot_lowv, but every bench ran at every corner.

| Part | Command | CPU (min) | Wall (min) |
|---|---|---|---|
| Build from an empty build/ | `make all` | 0.1 | 0.1 |
| Tcl, model and sequencer tests | `make unit` | 0.9 | 0.9 |
| The macro | `signoff run signoff/erdgilbertmixer.toml -j 2` | 72.2 | 42.1 |
| The drawn core | `signoff run signoff/mixer_core.toml -j 2` | 1.9 | 1.1 |
| Total | | 75.1 | 44.2 |

The report gives time by check only. In the macro's run the spec check took 1920 s and the faults
604 s of wall time. The bench times below are the wall times of each bench's run folders, added over
its corners and samples. Each run is one ngspice thread, so they stand for CPU time, but they read about
13 % high (81.7 minutes over every run of the spec check and the faults, against 72.2 CPU-minutes).

| Bench | Runs | Minutes | Longest run |
|---|---|---|---|
| powerdown | 5 | 21.3 | 4.6 min (ff_hot) |
| model, under the tail-reference fault | 5 | 17.2 | 4.1 min (ff_hot_lowv) |
| wake | 5 | 15.7 | 3.7 min (ff_hot_lowv) |
| model | 5 | 10.8 | 2.5 min (ff_hot_lowv) |
| twotone | 5 | 5.6 | 1.2 min (ss_hot) |
| limiter | 5 | 3.8 | 0.9 min (tt) |
| conversion | 15 | 3.8 | 0.3 min (ss_hot) |

At half the budget no bench was shortened. If one must be, powerdown comes first. Its 200 ns run
averages the supply current over 100 to 200 ns, and the current has settled well before that. A scratch
copy of the deck that saves from 0 ns (at 8f39e06) reads 0.00118 uA over 100 to 200 ns and 0.00119 uA
over 75 to 100 ns at tt, and 0.02460 and 0.02461 uA at ff_hot, where the row binds.

After the core and limiter were reworked, the macro's whole sign-off at commit 92a943e took 66
CPU-minutes with six jobs, and a clean clone's `.ci/run` at commit b53edb4, with an empty HOME, took
834 s of wall time and 65.7 CPU-minutes on this 8-core machine.

With the whole analog level drawn and extracted, a clean clone's `.ci/run` at commit 5137315, with an
empty HOME, took 801 s of wall time and 59.7 CPU-minutes on this machine, and the macro's sign-off alone
took 57 CPU-minutes at be0f475 with six jobs.

## Blocker on transistors

The blocker bench (bench/blocker.sp, driven by scripts/blocker.tcl) runs the extracted analog level at tt
with a -40 dBm wanted tone at 2.45 GHz and a blocker at 2.48 GHz. It takes its blocker levels from the
model's recorded 30 MHz column in doc/curves/blocker.txt, so it checks the model where receiver designers
read it. `make blocker` records all three levels in doc/curves/blocker_transistor.txt, and CI runs the
1 dB level alone (row blocker_drop_at_model_level, 89 s of CPU time at commit c5d4a76).

- **The model reads too much drop beside a strong blocker.** At the model's 0.5, 1 and 2 dB levels
  (-15.05, -12.05 and -9.41 dBm) the transistors drop 0.35, 0.72 and 1.33 dB, so the model is 0.67 dB
  high at the 2 dB level and pessimistic at every level. The model takes A3 from the worse IM3 product
  of the -19 dBm two-tone run, and a memoryless cubic ties the blocker's drop, 1 - (3/2) A3 B^2 for a
  gate amplitude B, to that same A3. The transistors' two products are not equal, though. Referred to
  the input, the product at 100 MHz sits 4.0 dB above the one at 400 MHz at -25 dBm tones and 2.9 dB
  above it at -20 dBm (doc/curves/two_tone.txt and gain_if.txt). The drops at all three levels follow
  A3 = 2.14 to 2.20 /V^2 on the gate amplitude, near the better product's and well below the 2.90 /V^2
  of the worse one. One run of the same deck with the blocker at 2.40 GHz (50 MHz below the wanted tone)
  at the 1 dB level dropped 0.82 dB against 0.72 dB at 2.48 GHz, so the drop also depends on the offset.
  Both point to memory ahead of the IF pole, which the model lacks. The model is unchanged for now,
  because a single cubic can't meet the worse IM3 product and the blocker's drop together.

- **A pole at the tails does not explain the drop.** We weighed a second cubic path whose squared gate
  voltage passes one pole, as the tails' node would. Whatever its pole, it gives a blocker 50 MHz away at
  least the drop of one 30 MHz away, and the same drop on either side. Runs of bench/model_tones.sp at tt
  with a -40 dBm wanted tone and a -12 dBm blocker, read over 40 to 60 ns, dropped 0.71 dB with the
  blocker at 2.50 GHz and 0.82 dB at 2.40 GHz, against 0.72 dB at 2.48 GHz. The drop follows the side of
  the blocker, as the IM3 products do (A3 of 2.90 /V^2 for the product below the tones and 2.12 /V^2 above
  them at -19 dBm), and so the IF frequency, where the IF pole gives more swing below. A cubic conductance
  across the IF load fits this. A trial copy of the model with A3 = 0.948 /V^2 on the gate and
  2.18e-4 A/V^3 across the IF read 0.39, 0.75 and 1.32 dB at the three levels, 0.85 dB at -50 MHz, and
  intercepts at -19 dBm of 0.79 dBm below the tones and 1.42 dBm above (transistors 0.76 and 2.12 dBm) in
  bench/model_tb.sv. Those values were scaled by hand from a first-order solve on the 2.50 GHz run and the
  worse product, because that solve takes the IF voltage at the IF tones alone and puts the model's own
  lower intercept 0.34 dB high. The model stays as it is until the fit reads the model's own intercept,
  the clip level's rule includes the IF term, and the extra transistor run (about 18 s against the bench's
  130 s of CPU time at tt) is in the bench.
