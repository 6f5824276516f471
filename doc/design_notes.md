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
- **Quad-gate common mode drops to about 0.3 V when the limiter is enabled.** The limiter's output common
  mode steps down by I R / 2 and the coupling caps pass it to the quad gates, which recover through
  10 kohm in about 100 ns at ss_hot. LO_EN comes 150 ns before the IF clamp opens, so the wake bench
  does not see it (gain error 0.020 dB at ss_hot), but it is a large event that a later revision should
  remove.

## Sequencer

- **Icarus 13 reads $isunknown of a concatenation as 1** even when every bit is known. The reset test
  copies the outputs into a vector first.
- **A PD that starts high makes no posedge in Icarus.** The tests drive PD from X to 1 at 1 ns.
- **Yosys chose low-power isolation cells for the clock gate** and eight separate PD inverters. The
  lpflow and probe cells are excluded, as the stock flow does.
- **The start-state test flagged 48 states** whose unreachable synchroniser value 10 shows every output
  high for one edge and then restarts the wake. The check is that every output is high for good by
  edge 12.

## Benches

- **The two-tone level walked upward.** IM3 grows at 1.4 to 1.5 dB a dB near the test level instead of
  3, because the envelope at IIP3 - 10 dB reaches the point where one gm device cuts off. A plain
  update (tone = IIP3 - 10) had not settled after four runs at tt. A secant step on tone - (IIP3 - 10)
  settles within 0.5 dB at tt, ss_cold and ff_hot.
- **noise: the second .noise run is not plot noise3** after a reset. The deck writes each table right
  after its own run.
- **A measure after linearize found no vector**, because linearize makes a new plot. The averages are
  taken in the Tcl post scripts.

## Layout

The core is drawn by layout/mixer_core.tcl (`make layout`), and these figures come from
`signoff run signoff/mixer_core.toml`, with the core extracted by Magic and the limiter and bias block
from their schematics.

- **R_deg at L=0.5 failed Magic's DRC.** The generator draws the P+ poly body 0.16 um shorter than L, and
  a 0.34 um body is under the 0.35 um minimum width (P+ poly.1a). R_deg is now W=5 L=0.52, about 1 %
  more resistance.
- **The quad's nf=9 does not split into two equal units**, so a common centroid of four devices was not
  possible. The quad is now W=45 in 10 fingers of 4.5 um, two units of 5 fingers a device, placed
  ABCD DCBA between two dummies.
- **Conversion gain falls by 0.6 to 0.7 dB after extraction** (8.46, 8.58, 6.70 and 7.31 dB at tt,
  ss_cold, ss_hot and ff_hot, against 9.07, 9.16, 7.39 and 7.76 dB on the schematic). The loss is the
  wiring on the IF nodes, about 138 fF each, a third of it to VDD. With
  every extracted capacitor on IFP and IFN taken out, the conversion bench reads 9.12 dB at tt. Keeping
  the IFP and IFN tracks 0.9 um apart over the load rows, and apart in the other rows, cut their
  mutual capacitance from 27.5 to 18.7 fF and gave back 0.07 dB. ss_hot keeps 0.70 dB of margin.

## IIP3 at ss_hot: three attempts

At ss_hot the two-tone search never finds a level 10 dB below the intercept, so the bench prints no
`iip3_dbm` there and the row stands in signoff/pending. The intercept read at each level stays more
than 10 dB above the tone, and from about -9 dBm IM3 grows at about 1 dB a dB, so that
tone - (IIP3 - 10) stays between -1.4 and -4.5 dB over every level tried (-13 to +8 dBm).

| Attempt | Change | ss_hot runs (tone dBm: IIP3 dBm) | Result |
|---|---|---|---|
| 1 | secant search, R_deg 135 ohm, quad W=30 | -13: 1.51, -8.49: 4.37, -0.69: 10.70, 6.68: 18.40 | no settled level |
| 2 | R_deg 115 ohm | -13: 1.00, -9.00: 3.52, -2.23: 9.30, 8.27: 20.66 | no settled level |
| 3 | quad W=45 for more headroom at the IF trough | -13: 1.35, -8.65: 3.52, -4.31: 7.22, 5.99: 17.51 | no settled level |

The best figure is 1.35 dBm, read at -13 dBm tones (attempt 3, the circuit as it stands). The cause is
the shape of the nonlinearity: the stack clips at the envelope peak before the smooth cubic term is
large enough for the intercept to sit only 10 dB above the tone. A circuit with more IM3 at moderate
levels would settle, which we will not build. The next step is to give the stack more headroom, so
that the clipping point moves up with the intercept (see the design review, R2).
