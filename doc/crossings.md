# Crossings

The specification's ranges allow corners that the five locked ones do not cover. We run each row's
bench once at three crossings, outside CI, with `make crossings`. The configuration is
crossings/crossings.toml, which is the project's configuration with three more corners:

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_rlow | ss | 1.71 V | -40 C | low |
| ss_hot_rlow | ss | 1.71 V | 105 C | low |
| ff_hot_low | ff | 1.71 V | 105 C | typical |

The figures below are from `make crossings` at commit 92a943e, with the core extracted (Magic's
extraction with the fingers merged) and the limiter and bias block from their schematics. No row is
judged at these corners by CI.

| Figure | ss_cold_rlow | ss_hot_rlow | ff_hot_low | Limit |
|---|---|---|---|---|
| Conversion gain (dB) | 11.11 | 9.13 | 8.37 | at least 6 |
| Two-tone IIP3 (dBm) | -0.64 | 0.43 | 0.72 | at least -3 |
| Fundamental compression at -13 dBm tones (dB) | 1.24 | 1.15 | 1.04 | |
| CMFB phase margin (deg) | 72.7 | 67.5 | 70.4 | at least 55 |
| Gain 500 ns after PD release, distance from final (dB) | 0.0001 | 0.0000 | 0.0006 | at most 1 |
| Final gain, whole circuit with sequencer (dB) | 11.12 | 9.14 | 8.38 | at least 6 |
| Power-down supply current (uA) | 0.0008 | 0.0077 | 0.023 | at most 2 |
| LO at the quad gates, peak differential (V) | 0.744 | 0.689 | 0.731 | at least 0.6 |
| Least quad-gate common mode after LO_EN (V) | 1.161 | 1.197 | 1.176 | at least 1.1 |
| Active power (mW) | 11.53 | 12.16 | 11.88 | at most 15 at tt |

Every row holds at the three crossings, and the gain and the LO meet what we aim for (7 dB and 0.65 V).
The intercept at ss_cold_rlow (-0.64 dBm) meets the row but not the 0 dBm we aim for, and stays listed
in signoff/pending under headroom. That crossing has the most gain of any point, 3.4 dB more than
ff_hot_lowv, and its intercept is set by the IF swing that the gain brings (doc/design_notes.md, Gain at
the IF port).

Earlier runs are kept in doc/design_notes.md. The first, at commit bc72c72, read 0.596 V of LO at
ff_hot_low, below the project's own 0.6 V row, and the one at a11cb53 read 6.57 dB of gain at
ff_hot_low and -0.44 dBm of intercept at ss_cold_rlow.

## Stack margins

`make headroom` reads the least Vds - Vdsat of every stack device at -13 dBm tones, over two envelope
periods, from the schematic at every corner and crossing. The extracted core has no device probes.
At commit 92a943e:

| Corner | Tails (mV) | gm devices (mV) | Conducting quad switch (mV) |
|---|---|---|---|
| tt | 45.8 | 52.7 | -197.1 |
| ss_cold | 63.3 | 50.1 | -173.8 |
| ss_hot | 60.8 | 19.6 | -228.4 |
| ff_hot | 7.6 | 56.1 | -233.5 |
| ff_hot_lowv | 31.2 | 41.1 | -250.1 |
| ss_cold_rlow | 43.7 | 31.3 | -163.4 |
| ss_hot_rlow | 35.2 | 7.5 | -219.1 |
| ff_hot_low | 18.1 | 36.0 | -246.9 |

Every tail and gm device stays in saturation. The quad's conducting switch works in triode at the IF
trough, which the design allows while its gm device stays saturated.
