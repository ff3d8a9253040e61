# All-pass flatness

The ap_flat row asks for at most 1.0 dB between the highest and lowest all-pass magnitude from 1 kHz to 500 kHz. The first cut missed it by a factor of two. The all-pass dipped by 2 dB near f0, band-pass Q was 0.943 instead of 1, and the high-frequency level sat 0.9 dB low.

## Attempts that did not close it

Each was run with the modes bench at typ.

| attempt | change | ripple |
|---|---|---|
| 1 | ideal conveyor, ideal resistors | 0.25 dB |
| 2 | rppd resistors without trim switches, real conveyor | 0.62 dB |
| 3 | full rtrim cells, ideal conveyor | 1.58 dB |
| 4 | full rtrim cells, real conveyor | 2.21 dB |
| 5 | switched ends of each rtrim cell turned toward driven nodes or toward x and y- | 1.41 dB |
| 6 | trim switches halved in width | 1.82 to 1.86 dB |
| 7 | 1.5 kohm in series with C2, for the loop's gain margin | 2.07 dB |

## Sensitivity

We added small capacitors to single nodes of the filter at typ in all-pass mode and read the ripple (a scratch deck outside the project, one AC run each). Per 0.2 pF the ripple moved by 0.37 dB at x, 0.17 dB at w and about 0.05 dB at y+ and y-. Lowering Cx by 1.0 pF gave 0.25 dB, while lowering Cn with it, or raising Cn, made it worse. A resistor in series with C1, which adds phase lead to the integrator, also made it worse (2.5 dB at 4 kohm). So the error acts like too much damping, and the x node is where it is trimmed.

## Fix

Cx is drawn at 3.8 pF, 1.2 pF less than Cu, and Cn stays at one Cu. A smaller Cx raises the conveyor loop's gain above 1 MHz, so Rn goes to 9 kohm and C2 gets 4.5 kohm in series. Both paths then fade above about 3.5 MHz (see the conveyor loop margin note). The C2 resistor also lowers the high-pass path at 500 kHz, most with slow passives, so it is kept no larger than the loop needs.

| corner | ap_ripple_db, 20 samples | bp_q, 20 samples | gm_db of loop_uvc |
|---|---|---|---|
| ss_3v0_-40 | 0.46 to 0.70 | 0.981 to 0.988 | 20.1 |
| ff_3v6_105 | 0.10 to 0.19 | 0.988 to 0.995 | 19.1 |
| typ, nominal | 0.20 | 0.987 | 21.8 |
| ff_3v6_-40, slow passives, nominal | 0.95 | 0.980 | 31.0 |

Runs: `signoff sim signoff/cicbiquad.toml modes --corner CORNER`, `signoff sim signoff/cicbiquad.toml loop_uvc --corner CORNER`, and `signoff run signoff/crossings.toml` for the last line. The whole sign-off run holds the figures at every corner and over 20 mismatch samples.

The cancellation condition Cn = Cx of the plan no longer holds as drawn. The 1.2 pF is an empirical figure for the schematic with estimated wire loads, and must be set again from the extracted core. The crossed corner with cold fast MOS and slow passives has the least margin on this row.
