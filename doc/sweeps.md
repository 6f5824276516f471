# Blocker and close two-tone sweeps on the model

These records come from the real-number model (model/mixer_rn.sv) in Icarus, not from transistors.
`make sweeps` runs model/sweep_tb.sv once for each sweep and then scripts/sweeps_report.tcl, which writes
this page and the tables doc/curves/blocker.txt and doc/curves/two_tone_model.txt. This page was made at
commit 884c975.

| Parameter | GM_ETA | R_P | C_P | R_CLAMP | A3 | V_CLIP | TAU_LO |
|---|---|---|---|---|---|---|---|
| Value | 0.0048986 | 582.06 | 8.3035e-13 | 260.94 | 2.4216 | 0.2716 | 5e-09 |
| Unit | A/V | ohm | F | ohm | 1/V^2 | V | s |

## How the sweeps run

The bench drives the model's gate input with the whole EMF of a 50 ohm source, whose available power is P
= V_emf^2 / (8 x 50 ohm), as the transistor benches do. The RF and the 2.2 GHz LO are stepped every 1 ps,
and the model splits each step at the LO's zero crossing. Every frequency is a multiple of a grid that
divides the window, so each Fourier window holds whole periods of every tone, and each point starts after
30 time constants of the IF pole.

## Blocker desensitisation

The wanted tone is at 2.45 GHz and -40 dBm with the LO at 2.2 GHz, so its IF is 250 MHz. Alone it sees
9.22 dB from EMF to IF. The blocker steps from -30 to 0 dBm in 2 dB steps at eight offsets inside the
2.400 to 2.4835 GHz band, and the drop is the wanted tone's gain alone minus its gain beside the blocker.

| Offset (MHz) | -50 | -25 | -10 | -5 | 5 | 10 | 25 | 30 |
|---|---|---|---|---|---|---|---|---|
| Blocker for 1 dB drop (dBm) | -11.4 | -11.4 | -11.4 | -11.4 | -11.4 | -11.4 | -11.4 | -11.4 |

The 1 dB point lies at -11.4 dBm at every offset. The model has no memory ahead of its IF pole, so the
blocker compresses the wanted tone through the cubic term and the clip alone and the offset does not
matter. The transistors may differ where the gate or the tails carry the blocker's beat.

Gain drop (dB) at each blocker level:

| Blocker (dBm) | -50 MHz | -25 MHz | -10 MHz | -5 MHz | 5 MHz | 10 MHz | 25 MHz | 30 MHz |
|---|---|---|---|---|---|---|---|---|
| -30 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 |
| -28 | 0.02 | 0.02 | 0.02 | 0.02 | 0.02 | 0.02 | 0.02 | 0.02 |
| -26 | 0.03 | 0.03 | 0.03 | 0.03 | 0.03 | 0.03 | 0.03 | 0.03 |
| -24 | 0.05 | 0.05 | 0.05 | 0.05 | 0.05 | 0.05 | 0.05 | 0.05 |
| -22 | 0.08 | 0.08 | 0.08 | 0.08 | 0.08 | 0.08 | 0.08 | 0.08 |
| -20 | 0.13 | 0.13 | 0.13 | 0.13 | 0.13 | 0.13 | 0.13 | 0.13 |
| -18 | 0.20 | 0.20 | 0.20 | 0.20 | 0.20 | 0.20 | 0.20 | 0.20 |
| -16 | 0.32 | 0.32 | 0.32 | 0.32 | 0.32 | 0.32 | 0.32 | 0.32 |
| -14 | 0.52 | 0.52 | 0.52 | 0.52 | 0.52 | 0.52 | 0.52 | 0.52 |
| -12 | 0.84 | 0.84 | 0.84 | 0.84 | 0.84 | 0.84 | 0.84 | 0.84 |
| -10 | 1.36 | 1.36 | 1.36 | 1.36 | 1.36 | 1.36 | 1.36 | 1.36 |
| -8 | 2.27 | 2.27 | 2.27 | 2.27 | 2.27 | 2.27 | 2.27 | 2.27 |
| -6 | 5.70 | 5.70 | 5.70 | 5.69 | 5.70 | 5.70 | 5.70 | 5.70 |
| -4 | 8.30 | 8.30 | 8.30 | 8.29 | 8.30 | 8.30 | 8.30 | 8.30 |
| -2 | 10.58 | 10.58 | 10.58 | 10.59 | 10.58 | 10.58 | 10.58 | 10.58 |
| 0 | 12.74 | 12.74 | 12.74 | 12.73 | 12.74 | 12.74 | 12.73 | 12.74 |

## Close two-tone tests

The tones sit at 2.40 GHz and 2.40 GHz plus the spacing, at equal levels from -30 to 0 dBm in 2 dB steps.
The IM3 products at 2f1 - f2 and 2f2 - f1 fall at 200 MHz less the spacing and 200 MHz plus twice the
spacing. Each is referred through the model's own gain at its IF, read from -40 dBm tones at those
frequencies, and the worse one gives the intercept. As on the transistor bench, the figure is read where
the tones stand 10 dB below the intercept. It is the least intercept from the lowest level up to that
crossing, together with the intercept interpolated there. The specification's limit is -3 dBm.

| Spacing (MHz) | IM3 at IF (MHz) | Tones at the crossing (dBm) | IIP3 there (dBm) | IM3 low (dBc) | IM3 high (dBc) | IIP3 figure (dBm) | Against -3 dBm |
|---|---|---|---|---|---|---|---|
| 1 | 199 and 202 | -9.0 | 0.98 | -16.8 | -16.8 | 0.43 | met |
| 2 | 198 and 204 | -9.0 | 0.98 | -16.8 | -16.8 | 0.43 | met |
| 5 | 195 and 210 | -9.0 | 0.98 | -16.7 | -16.8 | 0.43 | met |
| 10 | 190 and 220 | -9.0 | 0.98 | -16.7 | -16.9 | 0.43 | met |
| 20 | 180 and 240 | -9.0 | 0.98 | -16.6 | -17.0 | 0.43 | met |
| 50 | 150 and 300 | -9.1 | 0.94 | -16.3 | -17.5 | 0.41 | met |
| 100 | 100 and 400 | -9.1 | 0.92 | -16.3 | -18.1 | 0.34 | met |

Over the spacings the figure lies between 0.34 and 0.43 dBm. The IM3 columns give each product against
its own fundamental at the IF, at the crossing, where the fundamentals are already compressed.

Intercept (dBm) read at each tone level, with the worse product:

| Tones (dBm) | 1 MHz | 2 MHz | 5 MHz | 10 MHz | 20 MHz | 50 MHz | 100 MHz |
|---|---|---|---|---|---|---|---|
| -30 | 1.39 (high) | 1.39 (high) | 1.39 (high) | 1.39 (high) | 1.39 (high) | 1.39 (high) | 1.39 (high) |
| -28 | 1.39 (high) | 1.39 (high) | 1.39 (high) | 1.39 (high) | 1.39 (high) | 1.39 (high) | 1.39 (high) |
| -26 | 1.39 (high) | 1.39 (high) | 1.39 (high) | 1.39 (high) | 1.39 (high) | 1.39 (high) | 1.39 (high) |
| -24 | 1.39 (high) | 1.39 (high) | 1.39 (high) | 1.39 (high) | 1.39 (high) | 1.39 (high) | 1.39 (high) |
| -22 | 1.39 (high) | 1.39 (high) | 1.39 (high) | 1.39 (high) | 1.39 (high) | 1.39 (high) | 1.39 (high) |
| -20 | 1.39 (high) | 1.39 (high) | 1.39 (high) | 1.39 (high) | 1.39 (high) | 1.39 (high) | 1.39 (high) |
| -18 | 1.39 (high) | 1.39 (high) | 1.39 (high) | 1.39 (high) | 1.39 (high) | 1.39 (high) | 1.39 (high) |
| -16 | 1.39 (high) | 1.39 (high) | 1.39 (high) | 1.39 (high) | 1.39 (high) | 1.39 (high) | 1.39 (high) |
| -14 | 1.39 (high) | 1.39 (high) | 1.39 (high) | 1.39 (high) | 1.39 (high) | 1.39 (high) | 1.39 (low) |
| -12 | 0.65 (high) | 0.65 (high) | 0.65 (high) | 0.65 (high) | 0.65 (low) | 0.65 (high) | 0.49 (low) |
| -10 | 0.43 (low) | 0.43 (low) | 0.43 (low) | 0.43 (low) | 0.43 (high) | 0.41 (high) | 0.34 (high) |
| -8 | 1.55 (low) | 1.55 (low) | 1.55 (low) | 1.55 (low) | 1.55 (high) | 1.53 (low) | 1.60 (high) |
| -6 | 3.40 (high) | 3.40 (high) | 3.40 (high) | 3.40 (high) | 3.40 (high) | 3.37 (low) | 3.27 (low) |
| -4 | 5.67 (low) | 5.67 (low) | 5.67 (low) | 5.67 (high) | 5.66 (low) | 5.68 (high) | 5.21 (low) |
| -2 | 8.19 (high) | 8.19 (high) | 8.19 (low) | 8.19 (high) | 8.19 (high) | 8.17 (high) | 7.43 (low) |
| 0 | 10.87 (low) | 10.87 (low) | 10.87 (high) | 10.87 (high) | 10.86 (low) | 10.84 (high) | 9.85 (low) |
