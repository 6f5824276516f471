# Blocker and close two-tone sweeps on the model

These records come from the real-number model (model/mixer_rn.sv) in Icarus, not from transistors.
`make sweeps` runs model/sweep_tb.sv once for each sweep and then scripts/sweeps_report.tcl, which writes
this page and the tables doc/curves/blocker.txt and doc/curves/two_tone_model.txt. This page was made at
commit efffb51.

| Parameter | GM_ETA | R_P | C_P | R_CLAMP | A3 | V_CLIP | TAU_LO |
|---|---|---|---|---|---|---|---|
| Value | 0.005196 | 598.98 | 8.2772e-13 | 261.17 | 2.7086 | 0.3508 | 5e-09 |
| Unit | A/V | ohm | F | ohm | 1/V^2 | V | s |

## How the sweeps run

The bench drives the model's gate input with the whole EMF of a 50 ohm source, whose available power is P
= V_emf^2 / (8 x 50 ohm), as the transistor benches do. The RF and the 2.2 GHz LO are stepped every 1 ps,
and the model splits each step at the LO's zero crossing. Every frequency is a multiple of a grid that
divides the window, so each Fourier window holds whole periods of every tone, and each point starts after
30 time constants of the IF pole.

## Blocker desensitisation

The wanted tone is at 2.45 GHz and -40 dBm with the LO at 2.2 GHz, so its IF is 250 MHz. Alone it sees
9.90 dB from EMF to IF. The blocker steps from -30 to 0 dBm in 2 dB steps at eight offsets inside the
2.400 to 2.4835 GHz band, and the drop is the wanted tone's gain alone minus its gain beside the blocker.

| Offset (MHz) | -50 | -25 | -10 | -5 | 5 | 10 | 25 | 30 |
|---|---|---|---|---|---|---|---|---|
| Blocker for 1 dB drop (dBm) | -11.8 | -11.8 | -11.8 | -11.8 | -11.8 | -11.8 | -11.8 | -11.8 |

The 1 dB point lies at -11.8 dBm at every offset. The model has no memory ahead of its IF pole, so the
blocker compresses the wanted tone through the cubic term and the clip alone and the offset does not
matter. The transistors may differ where the gate or the tails carry the blocker's beat.

Gain drop (dB) at each blocker level:

| Blocker (dBm) | -50 MHz | -25 MHz | -10 MHz | -5 MHz | 5 MHz | 10 MHz | 25 MHz | 30 MHz |
|---|---|---|---|---|---|---|---|---|
| -30 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 | 0.01 |
| -28 | 0.02 | 0.02 | 0.02 | 0.02 | 0.02 | 0.02 | 0.02 | 0.02 |
| -26 | 0.04 | 0.04 | 0.04 | 0.04 | 0.04 | 0.04 | 0.04 | 0.04 |
| -24 | 0.06 | 0.06 | 0.06 | 0.06 | 0.06 | 0.06 | 0.06 | 0.06 |
| -22 | 0.09 | 0.09 | 0.09 | 0.09 | 0.09 | 0.09 | 0.09 | 0.09 |
| -20 | 0.14 | 0.14 | 0.14 | 0.14 | 0.14 | 0.14 | 0.14 | 0.14 |
| -18 | 0.23 | 0.23 | 0.23 | 0.23 | 0.23 | 0.23 | 0.23 | 0.23 |
| -16 | 0.36 | 0.36 | 0.36 | 0.36 | 0.36 | 0.36 | 0.36 | 0.36 |
| -14 | 0.58 | 0.58 | 0.58 | 0.58 | 0.58 | 0.58 | 0.58 | 0.58 |
| -12 | 0.94 | 0.94 | 0.94 | 0.94 | 0.94 | 0.94 | 0.94 | 0.94 |
| -10 | 1.54 | 1.54 | 1.54 | 1.54 | 1.54 | 1.54 | 1.54 | 1.54 |
| -8 | 2.59 | 2.59 | 2.59 | 2.59 | 2.59 | 2.59 | 2.59 | 2.59 |
| -6 | 4.56 | 4.56 | 4.56 | 4.56 | 4.56 | 4.56 | 4.56 | 4.56 |
| -4 | 7.66 | 7.66 | 7.66 | 7.66 | 7.66 | 7.66 | 7.66 | 7.66 |
| -2 | 10.07 | 10.07 | 10.07 | 10.06 | 10.07 | 10.07 | 10.07 | 10.07 |
| 0 | 12.27 | 12.27 | 12.27 | 12.27 | 12.27 | 12.27 | 12.27 | 12.27 |

## Close two-tone tests

The tones sit at 2.40 GHz and 2.40 GHz plus the spacing, at equal levels from -30 to 0 dBm in 2 dB steps.
The IM3 products at 2f1 - f2 and 2f2 - f1 fall at 200 MHz less the spacing and 200 MHz plus twice the
spacing. Each is referred through the model's own gain at its IF, read from -40 dBm tones at those
frequencies, and the worse one gives the intercept. As on the transistor bench, the figure is read where
the tones stand 10 dB below the intercept. It is the least intercept from the lowest level up to that
crossing, together with the intercept interpolated there. The specification's limit is -3 dBm.

| Spacing (MHz) | IM3 at IF (MHz) | Tones at the crossing (dBm) | IIP3 there (dBm) | IM3 low (dBc) | IM3 high (dBc) | IIP3 figure (dBm) | Against -3 dBm |
|---|---|---|---|---|---|---|---|
| 1 | 199 and 202 | -8.2 | 1.79 | -16.4 | -16.4 | 0.90 | met |
| 2 | 198 and 204 | -8.2 | 1.79 | -16.4 | -16.4 | 0.90 | met |
| 5 | 195 and 210 | -8.2 | 1.79 | -16.3 | -16.5 | 0.90 | met |
| 10 | 190 and 220 | -8.2 | 1.79 | -16.3 | -16.5 | 0.90 | met |
| 20 | 180 and 240 | -8.2 | 1.79 | -16.2 | -16.7 | 0.90 | met |
| 50 | 150 and 300 | -8.2 | 1.78 | -15.9 | -17.1 | 0.90 | met |
| 100 | 100 and 400 | -8.2 | 1.77 | -15.6 | -17.8 | 0.90 | met |

Over the spacings the figure lies between 0.90 and 0.90 dBm. The IM3 columns give each product against
its own fundamental at the IF, at the crossing, where the fundamentals are already compressed.

Intercept (dBm) read at each tone level, with the worse product:

| Tones (dBm) | 1 MHz | 2 MHz | 5 MHz | 10 MHz | 20 MHz | 50 MHz | 100 MHz |
|---|---|---|---|---|---|---|---|
| -30 | 0.90 (high) | 0.90 (high) | 0.90 (high) | 0.90 (high) | 0.90 (high) | 0.90 (high) | 0.90 (high) |
| -28 | 0.90 (high) | 0.90 (high) | 0.90 (high) | 0.90 (high) | 0.90 (high) | 0.90 (high) | 0.90 (high) |
| -26 | 0.90 (high) | 0.90 (high) | 0.90 (high) | 0.90 (high) | 0.90 (high) | 0.90 (high) | 0.90 (high) |
| -24 | 0.90 (high) | 0.90 (high) | 0.90 (high) | 0.90 (high) | 0.90 (high) | 0.90 (high) | 0.90 (high) |
| -22 | 0.90 (high) | 0.90 (high) | 0.90 (high) | 0.90 (high) | 0.90 (high) | 0.90 (high) | 0.90 (high) |
| -20 | 0.90 (high) | 0.90 (high) | 0.90 (high) | 0.90 (high) | 0.90 (high) | 0.90 (high) | 0.90 (high) |
| -18 | 0.90 (high) | 0.90 (high) | 0.90 (high) | 0.90 (high) | 0.90 (high) | 0.90 (high) | 0.90 (high) |
| -16 | 0.90 (high) | 0.90 (high) | 0.90 (high) | 0.90 (high) | 0.90 (high) | 0.90 (high) | 0.90 (high) |
| -14 | 0.90 (high) | 0.90 (high) | 0.90 (high) | 0.90 (high) | 0.90 (high) | 0.90 (high) | 0.90 (low) |
| -12 | 0.90 (high) | 0.90 (high) | 0.90 (high) | 0.90 (high) | 0.90 (high) | 0.90 (high) | 0.90 (low) |
| -10 | 0.99 (high) | 0.99 (high) | 0.99 (high) | 0.99 (high) | 0.99 (high) | 0.98 (low) | 0.97 (high) |
| -8 | 1.88 (low) | 1.88 (low) | 1.88 (low) | 1.88 (low) | 1.88 (high) | 1.88 (high) | 1.87 (high) |
| -6 | 3.55 (low) | 3.55 (low) | 3.55 (low) | 3.55 (low) | 3.55 (low) | 3.54 (low) | 3.46 (low) |
| -4 | 5.70 (high) | 5.70 (high) | 5.70 (high) | 5.70 (high) | 5.70 (high) | 5.70 (high) | 5.32 (low) |
| -2 | 8.14 (high) | 8.14 (high) | 8.14 (high) | 8.14 (low) | 8.14 (low) | 8.14 (high) | 7.47 (low) |
| 0 | 10.77 (low) | 10.77 (low) | 10.77 (low) | 10.77 (low) | 10.77 (high) | 10.76 (high) | 9.84 (low) |
