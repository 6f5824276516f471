# Blocker and close two-tone sweeps on the model

These records come from the real-number model (model/mixer_rn.sv) in Icarus, not from transistors.
`make sweeps` runs model/sweep_tb.sv once for each sweep and then scripts/sweeps_report.tcl, which writes
this page and the tables doc/curves/blocker.txt and doc/curves/two_tone_model.txt. This page was made at
commit b5a148d. The blocker section ends with the transistor bench's figures at three of the model's
levels.

| Parameter | GM_ETA | R_P | C_P | R_CLAMP | A3 | V_CLIP | TAU_LO |
|---|---|---|---|---|---|---|---|
| Value | 0.0051669 | 612.3 | 8.26088e-13 | 260.84 | 2.9004 | 0.33901 | 5e-09 |
| Unit | A/V | ohm | F | ohm | 1/V^2 | V | s |

## How the sweeps run

The bench drives the model's gate input with the whole EMF of a 50 ohm source, whose available power is P
= V_emf^2 / (8 x 50 ohm), as the transistor benches do. The RF and the 2.2 GHz LO are stepped every 1 ps,
and the model splits each step at the LO's zero crossing. Every frequency is a multiple of a grid that
divides the window, so each Fourier window holds whole periods of every tone, and each point starts after
30 time constants of the IF pole.

## Blocker desensitisation

The wanted tone is at 2.45 GHz and -40 dBm with the LO at 2.2 GHz, so its IF is 250 MHz. Alone it sees
9.98 dB from EMF to IF. The blocker steps from -30 to 0 dBm in 2 dB steps at eight offsets inside the
2.400 to 2.4835 GHz band, and the drop is the wanted tone's gain alone minus its gain beside the blocker.

| Offset (MHz) | -50 | -25 | -10 | -5 | 5 | 10 | 25 | 30 |
|---|---|---|---|---|---|---|---|---|
| Blocker for 1 dB drop (dBm) | -12.1 | -12.1 | -12.1 | -12.1 | -12.1 | -12.1 | -12.1 | -12.1 |

The 1 dB point lies at -12.1 dBm at every offset. The model has no memory ahead of its IF pole, so the
blocker compresses the wanted tone through the cubic term and the clip alone and the offset does not
matter. The transistors may differ where the gate or the tails carry the blocker's beat.

Gain drop (dB) at each blocker level:

| Blocker (dBm) | -50 MHz | -25 MHz | -10 MHz | -5 MHz | 5 MHz | 10 MHz | 25 MHz | 30 MHz |
|---|---|---|---|---|---|---|---|---|
| -30 | 0.02 | 0.02 | 0.02 | 0.02 | 0.02 | 0.02 | 0.02 | 0.02 |
| -28 | 0.02 | 0.02 | 0.02 | 0.02 | 0.02 | 0.02 | 0.02 | 0.02 |
| -26 | 0.04 | 0.04 | 0.04 | 0.04 | 0.04 | 0.04 | 0.04 | 0.04 |
| -24 | 0.06 | 0.06 | 0.06 | 0.06 | 0.06 | 0.06 | 0.06 | 0.06 |
| -22 | 0.10 | 0.10 | 0.10 | 0.10 | 0.10 | 0.10 | 0.10 | 0.10 |
| -20 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 |
| -18 | 0.24 | 0.24 | 0.24 | 0.24 | 0.24 | 0.24 | 0.24 | 0.24 |
| -16 | 0.39 | 0.39 | 0.39 | 0.39 | 0.39 | 0.39 | 0.39 | 0.39 |
| -14 | 0.62 | 0.62 | 0.62 | 0.62 | 0.62 | 0.62 | 0.62 | 0.62 |
| -12 | 1.01 | 1.01 | 1.01 | 1.01 | 1.01 | 1.01 | 1.01 | 1.01 |
| -10 | 1.66 | 1.66 | 1.66 | 1.66 | 1.66 | 1.66 | 1.66 | 1.66 |
| -8 | 2.80 | 2.80 | 2.80 | 2.80 | 2.80 | 2.80 | 2.80 | 2.80 |
| -6 | 4.99 | 4.99 | 4.99 | 4.99 | 4.99 | 4.99 | 4.99 | 4.99 |
| -4 | 8.04 | 8.04 | 8.04 | 8.04 | 8.04 | 8.04 | 8.04 | 8.04 |
| -2 | 10.40 | 10.40 | 10.40 | 10.40 | 10.40 | 10.40 | 10.40 | 10.40 |
| 0 | 12.59 | 12.59 | 12.59 | 12.59 | 12.59 | 12.59 | 12.59 | 12.59 |

## Against the transistors

The transistor bench (scripts/blocker.tcl, `make blocker`) runs the extracted analog level at tt with the
same wanted tone and a blocker at 2.48 GHz, 30 MHz above it. Its levels are where this sweep's 30 MHz
column reached 0.5, 1 and 2 dB of drop, read linearly in level between the 2 dB steps. The tones sit on a
10 MHz grid, so its Fourier window is 60 to 160 ns. Alone the wanted tone sees 9.86 dB from EMF to IF on
the transistors (10.01 dB from the gate), against the model's 9.98 dB. The figures are from
doc/curves/blocker_transistor.txt, commit c5d4a76.

| Model's drop when read (dB) | Blocker (dBm) | Blocker at the gate (mV) | Model drop (dB) | Transistor drop (dB) | Model minus transistors (dB) |
|---|---|---|---|---|---|
| 0.5 | -15.05 | 110 | 0.50 | 0.35 | +0.15 |
| 1 | -12.05 | 155 | 1.00 | 0.72 | +0.28 |
| 2 | -9.41 | 210 | 2.00 | 1.33 | +0.67 |

The model reads more drop than the transistors at -15.1, -12.1 and -9.4 dBm. It is optimistic at none of
the levels, so a receiver budget taken from it errs on the safe side. The largest difference is 0.67 dB.

## Close two-tone tests

The tones sit at 2.40 GHz and 2.40 GHz plus the spacing, at equal levels from -30 to 0 dBm in 2 dB steps.
The IM3 products at 2f1 - f2 and 2f2 - f1 fall at 200 MHz less the spacing and 200 MHz plus twice the
spacing. Each is referred through the model's own gain at its IF, read from -40 dBm tones at those
frequencies, and the worse one gives the intercept. As on the transistor bench, the figure is read where
the tones stand 10 dB below the intercept. It is the least intercept from the lowest level up to that
crossing, together with the intercept interpolated there. The specification's limit is -3 dBm.

| Spacing (MHz) | IM3 at IF (MHz) | Tones at the crossing (dBm) | IIP3 there (dBm) | IM3 low (dBc) | IM3 high (dBc) | IIP3 figure (dBm) | Against -3 dBm |
|---|---|---|---|---|---|---|---|
| 1 | 199 and 202 | -8.4 | 1.57 | -16.3 | -16.3 | 0.60 | met |
| 2 | 198 and 204 | -8.4 | 1.57 | -16.3 | -16.4 | 0.60 | met |
| 5 | 195 and 210 | -8.4 | 1.57 | -16.3 | -16.4 | 0.60 | met |
| 10 | 190 and 220 | -8.4 | 1.57 | -16.2 | -16.5 | 0.60 | met |
| 20 | 180 and 240 | -8.4 | 1.57 | -16.1 | -16.6 | 0.60 | met |
| 50 | 150 and 300 | -8.4 | 1.57 | -15.8 | -17.0 | 0.60 | met |
| 100 | 100 and 400 | -8.4 | 1.57 | -15.4 | -17.7 | 0.60 | met |

Over the spacings the figure lies between 0.60 and 0.60 dBm. The IM3 columns give each product against
its own fundamental at the IF, at the crossing, where the fundamentals are already compressed.

Intercept (dBm) read at each tone level, with the worse product:

| Tones (dBm) | 1 MHz | 2 MHz | 5 MHz | 10 MHz | 20 MHz | 50 MHz | 100 MHz |
|---|---|---|---|---|---|---|---|
| -30 | 0.60 (high) | 0.60 (high) | 0.60 (high) | 0.60 (high) | 0.60 (high) | 0.60 (high) | 0.60 (high) |
| -28 | 0.60 (high) | 0.60 (high) | 0.60 (high) | 0.60 (high) | 0.60 (high) | 0.60 (high) | 0.60 (high) |
| -26 | 0.60 (high) | 0.60 (high) | 0.60 (high) | 0.60 (high) | 0.60 (high) | 0.60 (high) | 0.60 (high) |
| -24 | 0.60 (high) | 0.60 (high) | 0.60 (high) | 0.60 (high) | 0.60 (high) | 0.60 (high) | 0.60 (high) |
| -22 | 0.60 (high) | 0.60 (high) | 0.60 (high) | 0.60 (high) | 0.60 (high) | 0.60 (high) | 0.60 (high) |
| -20 | 0.60 (high) | 0.60 (high) | 0.60 (high) | 0.60 (high) | 0.60 (high) | 0.60 (high) | 0.60 (high) |
| -18 | 0.60 (high) | 0.60 (high) | 0.60 (high) | 0.60 (high) | 0.60 (high) | 0.60 (high) | 0.60 (high) |
| -16 | 0.60 (high) | 0.60 (high) | 0.60 (high) | 0.60 (high) | 0.60 (high) | 0.60 (high) | 0.60 (high) |
| -14 | 0.60 (high) | 0.60 (high) | 0.60 (high) | 0.60 (high) | 0.60 (high) | 0.60 (high) | 0.60 (low) |
| -12 | 0.60 (high) | 0.60 (high) | 0.60 (high) | 0.60 (high) | 0.60 (high) | 0.60 (high) | 0.60 (low) |
| -10 | 0.76 (high) | 0.76 (high) | 0.76 (high) | 0.76 (high) | 0.76 (low) | 0.76 (low) | 0.74 (high) |
| -8 | 1.79 (low) | 1.79 (low) | 1.79 (low) | 1.79 (low) | 1.79 (low) | 1.79 (high) | 1.80 (high) |
| -6 | 3.55 (low) | 3.55 (low) | 3.55 (low) | 3.55 (low) | 3.55 (low) | 3.54 (low) | 3.42 (low) |
| -4 | 5.75 (low) | 5.75 (low) | 5.75 (low) | 5.75 (low) | 5.75 (high) | 5.75 (high) | 5.32 (low) |
| -2 | 8.23 (high) | 8.23 (high) | 8.23 (high) | 8.23 (low) | 8.23 (low) | 8.22 (high) | 7.51 (low) |
| 0 | 10.88 (low) | 10.88 (low) | 10.88 (high) | 10.88 (low) | 10.88 (high) | 10.86 (high) | 9.91 (low) |
