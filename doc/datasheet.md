# erdgilbertmixer datasheet

A double-balanced Gilbert-cell downconversion mixer for a 2.45 GHz RF and a 2.2 GHz LO, with a 250 MHz IF
and a power-down pin with a defined wake-up. It is a SKY130 macro for a 1.71 to 1.89 V supply and
-40 to 105 C.

Every figure here is from `signoff run signoff/erdgilbertmixer.toml` at commit a11cb53, with the Gilbert
core extracted from its layout (Magic's extraction, fingers merged) and the limiter and bias block from
their schematics.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| RFP, RFN | input | RF gates, biased inside through 10 kohm each; drive from a balun with no DC path |
| LOP, LON | input | LO, AC coupled inside; -5 dBm from 50 ohm through a balun |
| IFP, IFN | output | IF at VDD/2 common mode, for 2 kohm and 0.25 pF differential |
| IREF | input | 50 uA reference current into the pin; shorted to VSS in power-down |
| PD | input | power-down, active high, asynchronous |
| CLK | input | 40 MHz sequencer clock; it may run in power-down |
| READY | output | high once the IF is released |

## Operation

While PD is high every bias is parked at its off rail, IREF is dumped to VSS, and the sequencer's clock is
gated off at its first gate. When PD falls, a two-flop synchroniser passes the release to a saturating
counter, and the enables rise on the counted clock edges below. Raising PD clears them all at once.

| Clock edge after PD falls | Event |
|---|---|
| 2 | BIAS_EN: mirrors, replicas and the CMFB loop start; IFP and IFN are shorted together |
| 6 | LO_EN: the limiter starts and the quad switches |
| 12 | IF_EN and READY: the IF clamp opens |

Measured from PD falling 2 ns after a clock edge, READY rises after 323.5 ns (wake bench, every corner).
A supply that rises with PD held low is safe: every register state reaches all enables high by edge 12
(start-state test, all 512 states).

## Characteristics

| Parameter | Conditions | Min | Typ (tt) | Max | Limit |
|---|---|---|---|---|---|
| Voltage conversion gain, gate to IF | RF -30 dBm at 2.45 GHz | 7.21 (ss_hot) | 9.24 | 9.24 (tt) | at least 6 dB |
| Two-tone IIP3, available source power | 2.40 and 2.50 GHz, read as in the README | 0.43 (ss_hot) | 1.41 | 1.51 (ff_hot) | at least -3 dBm |
| Active power | tt, 1.8 V, IREF included | | 12.11 mW | | at most 15 mW |
| Gain 500 ns after PD release, from final | whole circuit with sequencer | | 0.005 dB | 0.007 dB (ss_hot) | at most 1 dB |
| Power-down supply current | LO and clock running, IREF excluded | | 1.2 nA | 25 nA (ff_hot) | at most 2 uA |
| CMFB phase margin | LO frozen in each state | 67.5 (ss_cold) | 72.2 | 72.2 (tt) | at least 55 deg |
| DSB noise figure, estimate | .noise with the quad frozen, 250 MHz | | 14.2 dB | | stretch, at most 12 dB |

The noise figure is an estimate. ngspice has no periodic noise analysis, so the quad is held in each
switching state, .noise gives the noise at the IF referred to the 50 ohm source, and 10 log10(pi^2/8)
is added for the folding of white noise by a square-wave LO. The tails are the largest contributors.
