# erdgilbertmixer datasheet

A double-balanced Gilbert-cell downconversion mixer for a 2.45 GHz RF and a 2.2 GHz LO, with a 250 MHz IF
and a power-down pin with a defined wake-up. It is a SKY130 macro for a 1.71 to 1.89 V supply and
-40 to 105 C.

Every figure here is from the schematic with estimated wire loads, from the CI run
`signoff run signoff/erdgilbertmixer.toml`. None is from an extracted layout yet.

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
| Voltage conversion gain, gate to IF | RF -30 dBm at 2.45 GHz | 7.39 (ss_hot) | 9.07 | 9.16 (ss_cold) | at least 6 dB |
| Two-tone IIP3, available source power | 2.40 and 2.50 GHz, tones 10 dB below the intercept | 3.62 (ss_cold) | 5.44 | 7.64 (ff_hot) | at least -3 dBm |
| Active power | tt, 1.8 V, IREF included | | 10.97 mW | | at most 15 mW |
| Gain 500 ns after PD release, from final | whole circuit with sequencer | | 0.014 dB | 0.027 dB (ss_cold) | at most 1 dB |
| Power-down supply current | LO and clock running, IREF excluded | | 1.1 nA | 20 nA (ff_hot) | at most 2 uA |
| CMFB phase margin | LO frozen in each state | 65.6 (ff_hot) | 71.3 | 73.9 (ss_hot) | at least 55 deg |
| DSB noise figure, estimate | .noise with the quad frozen, 250 MHz | | 14.8 dB | | stretch, at most 12 dB |

The ss_hot corner has no IIP3 figure: the two-tone search finds no level 10 dB below the intercept
there, and the row stays open (signoff/pending). At -13 dBm tones the intercept reads 1.35 dBm at ss_hot.

The noise figure is an estimate. ngspice has no periodic noise analysis, so the quad is held in each
switching state, .noise gives the noise at the IF referred to the 50 ohm source, and 10 log10(pi^2/8)
is added for the folding of white noise by a square-wave LO. The tails are the largest contributors.
