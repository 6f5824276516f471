# Crossings

The specification's ranges allow corners that the five locked ones do not cover. We run each row's
bench once at three crossings, outside CI, with `make crossings`. The configuration is
crossings/crossings.toml, which is the project's configuration with three more corners:

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_rlow | ss | 1.71 V | -40 C | low |
| ss_hot_rlow | ss | 1.71 V | 105 C | low |
| ff_hot_low | ff | 1.71 V | 105 C | typical |

The figures below are from `make crossings` at commit be0f475, with the whole analog level drawn and
extracted (Magic's extraction with the fingers merged). No row is judged at these corners by CI.

| Figure | ss_cold_rlow | ss_hot_rlow | ff_hot_low | Limit |
|---|---|---|---|---|
| Conversion gain (dB) | 11.17 | 9.20 | 8.37 | at least 6 |
| Two-tone IIP3 (dBm) | -0.73 | 0.19 | 0.49 | at least -3 |
| Fundamental compression at -13 dBm tones (dB) | 1.28 | 1.22 | 1.09 | |
| CMFB phase margin (deg) | 73.0 | 68.4 | 71.2 | at least 55 |
| Gain 500 ns after PD release, distance from final (dB) | 0.0000 | 0.0002 | 0.0015 | at most 1 |
| Final gain, whole circuit with sequencer (dB) | 11.18 | 9.21 | 8.37 | at least 6 |
| Power-down supply current (uA) | 0.0008 | 0.0096 | 0.025 | at most 2 |
| LO at the quad gates, peak differential (V) | 0.712 | 0.657 | 0.692 | at least 0.6 |
| Least quad-gate common mode after LO_EN (V) | 1.184 | 1.189 | 1.158 | at least 1.1 |
| Active power (mW) | 11.47 | 12.11 | 11.84 | at most 15 at tt |

Every row holds at the three crossings, and the gain and the LO meet what we aim for (7 dB and 0.65 V).
The LO comes closest at ss_hot_rlow, 7 mV above that aim. The intercept at ss_cold_rlow (-0.73 dBm)
meets the row but not the 0 dBm we aim for, and stays listed in signoff/pending under headroom. That
crossing has the most gain of any point, 3.5 dB more than ff_hot_lowv, and its intercept is set by the
IF swing that the gain brings (doc/design_notes.md, Gain at the IF port).

With the core alone extracted and the limiter, bias block and wires between the blocks estimated
(commit 92a943e), the same run read 11.11, 9.13 and 8.37 dB of gain, -0.64, 0.43 and 0.72 dBm of
intercept and 0.744, 0.689 and 0.731 V of LO. Earlier runs are kept in doc/design_notes.md. The first,
at commit bc72c72, read 0.596 V of LO at ff_hot_low, below the project's own 0.6 V row, and the one at
a11cb53 read 6.57 dB of gain at ff_hot_low and -0.44 dBm of intercept at ss_cold_rlow.

## Stack margins

`make headroom` reads the least Vds - Vdsat of every stack device at -13 dBm tones, over two envelope
periods, from the schematic at every corner and crossing. The extracted level has no device probes, and
the schematic of the analog level carries no wire estimates. At commit be0f475:

| Corner | Tails (mV) | gm devices (mV) | Conducting quad switch (mV) |
|---|---|---|---|
| tt | 43.3 | 60.1 | -206.6 |
| ss_cold | 61.0 | 59.3 | -182.3 |
| ss_hot | 58.5 | 23.0 | -241.7 |
| ff_hot | 5.4 | 62.9 | -246.8 |
| ff_hot_lowv | 28.7 | 44.4 | -267.3 |
| ss_cold_rlow | 41.9 | 39.1 | -170.8 |
| ss_hot_rlow | 33.4 | 11.1 | -230.0 |
| ff_hot_low | 15.9 | 38.9 | -262.7 |

Every tail and gm device stays in saturation. The quad's conducting switch works in triode at the IF
trough, which the design allows while its gm device stays saturated.
