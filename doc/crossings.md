# Crossings

The specification's ranges allow corners that the four locked ones do not cover. We run each row's
bench once at three crossings, outside CI, with `make crossings`. The configuration is
crossings/crossings.toml, which is the project's configuration with three more corners:

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_rlow | ss | 1.71 V | -40 C | low |
| ss_hot_rlow | ss | 1.71 V | 105 C | low |
| ff_hot_low | ff | 1.71 V | 105 C | typical |

The figures below are from `make crossings` at commit a11cb53, with the core extracted (Magic's
extraction with the fingers merged) and the limiter and bias block from their schematics. No row is
judged at these corners by CI.

| Figure | ss_cold_rlow | ss_hot_rlow | ff_hot_low | Limit |
|---|---|---|---|---|
| Conversion gain (dB) | 11.04 | 9.30 | 6.57 | at least 6 |
| Two-tone IIP3 (dBm) | -0.44 | 0.09 | 1.08 | at least -3 |
| CMFB phase margin (deg) | 71.9 | 70.7 | 68.1 | at least 55 |
| Gain 500 ns after PD release, distance from final (dB) | 0.004 | 0.003 | 0.004 | at most 1 |
| Final gain, whole circuit with sequencer (dB) | 11.05 | 9.29 | 6.56 | at least 6 |
| Power-down supply current (uA) | 0.0006 | 0.0067 | 0.022 | at most 2 |
| LO at the quad gates, peak differential (V) | 0.745 | 0.648 | 0.614 | at least 0.6 |
| Active power (mW) | 10.96 | 11.39 | 11.26 | at most 15 at tt |

Every row holds at the three crossings. The first run, at commit bc72c72, read 0.596 V of LO at
ff_hot_low, below the project's own 0.6 V row. At 1.71 V the limiter's tail ran out of headroom under
the lowered input level. The tail and its VBL unit were made twice as wide, and the run above reads
0.614 V there. The gain at ff_hot_low (6.57 dB) and the IIP3 at ss_cold_rlow (-0.44 dBm) meet the
rows but not what we aim for (6.7 dB and 0 dBm), and stay listed in signoff/pending under headroom.

## Stack margins

`make headroom` reads the least Vds - Vdsat of every stack device at -13 dBm tones, over two envelope
periods, from the schematic at every corner and crossing. The extracted core has no device probes.
At commit a11cb53:

| Corner | Tails (mV) | gm devices (mV) | Conducting quad switch (mV) |
|---|---|---|---|
| tt | 51.3 | 86.4 | -191.7 |
| ss_cold | 63.3 | 74.8 | -180.7 |
| ss_hot | 76.1 | 28.5 | -227.0 |
| ff_hot | 27.3 | 63.0 | -187.8 |
| ss_cold_rlow | 23.7 | 48.1 | -159.5 |
| ss_hot_rlow | 26.0 | 5.9 | -197.9 |
| ff_hot_low | 49.9 | 61.2 | -213.9 |

Every tail and gm device stays in saturation. The quad's conducting switch works in triode at the IF
trough, which the design allows while its gm device stays saturated.
