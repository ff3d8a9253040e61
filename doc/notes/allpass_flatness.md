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

The cancellation condition Cn = Cx of the plan no longer holds as drawn. The 1.2 pF was an empirical figure for the schematic with estimated wire loads.

## Cx on the extracted core

The second cut turned the rtrim cells so that x sees only base strings, made Rn and the C2 series resistor follow the code (design note on trim switches) and simulates the drawn core extracted. With Cx at 3.8 pF the extracted core raised the ripple at every code, by 0.1 dB at typ and most at code 0 with cold fast MOS and slow passives, where it reached 0.98 dB. The extracted cells add only 11 fF at x (design note on the core layout), so most of the change is the slower followers' excess phase, which acts like more damping as before. We swept Cx on the extracted core, each row one `signoff sim signoff/crossings.toml modes --corner ff_3v6_-40_wcs --samples 0`, the same at ss_3v0_-40, typ and ff_3v6_105 from signoff/cicbiquad.toml, and `signoff sim signoff/crossings.toml loop_uvc --corner ss_3v0_105_bcs --samples 0 --at code_override=0`.

| Cx | worst over codes, ff_3v6_-40 slow passives | ss_3v0_-40 | typ | ff_3v6_105 | gm_uvc at code 0, ss_3v0_105 fast passives |
|---|---|---|---|---|---|
| 3.8 pF | 0.98 dB (code 0) | 0.56 dB (code 0) | 0.64 dB (code 0) | not run | 11.0 dB |
| 3.7 pF | 0.82 dB (code 0) | 0.42 dB (code 0) | 0.48 dB (code 0) | 0.42 dB (code 0) | 10.8 dB |
| 3.6 pF | 0.69 dB (code 0) | 0.54 dB (code 15) | 0.49 dB (code 15) | 0.49 dB (code 15) | 10.6 dB |
| 3.4 pF | 0.71 dB (code 15) | 0.90 dB (code 15) | not run | not run | 10.2 dB |

The sweep ran with the rtrims unit at Ru/27. Below 3.7 pF the worst code moves from 0 to 15. We draw Cx at 3.6 pF (48.94 um square), where the worst ripple over codes and corners is least. The loop keeps 10.6 dB at code 0 with fast passives, a code that the table never chooses there. The review of the change then raised the rtrims unit to Ru/24 for the loop's margin under mismatch (design note on trim switches). With Cx kept at 3.6 pF the worst ripple over codes became 0.77 dB (code 0) with cold fast MOS and slow passives, 0.47 dB at ss_3v0_-40, 0.43 dB at typ and 0.42 dB at ff_3v6_105, and the loop margin at code 0 with fast passives 12.0 dB (`signoff sim signoff/crossings.toml ap_codes --corner ff_3v6_-40_wcs`, the same bench from signoff/cicbiquad.toml at the other three, and loop_uvc as above). The whole sign-off run holds the rows over 20 samples at every corner and crossing with the extracted core (README results).
