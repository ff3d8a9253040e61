# Conveyor loop margin

The conveyor loop, broken at z- into C1, misses the 10 dB gain margin row in low-pass and band-pass mode. The loop_uvc bench gives these margins on the schematic with wire loads, the 1 kohm source and the real select gates.

| corner | LP, BP | HP, notch, AP |
|---|---|---|
| typ | 8.0 dB at 6.1 MHz | 14.3 to 14.6 dB at 6.9 MHz |
| ss_3v0_-40 | 6.6 dB at 5.2 MHz | 12.1 to 12.2 dB at 5.7 MHz |
| ff_3v6_105 | 5.7 dB at 7.2 MHz | 12.4 to 12.8 dB at 8.1 MHz |

The hp_step bench shows the same loop as ringing at about 6 MHz. A 50 mV step at typ gives a rebound of 22% of the step at out and four turns in the first 2 us after the peak (31% at w). At ss_3v0_-40 it is 38% with eight turns.

## Cause

The worst modes are those in which the V2 node is held at vmid by its select gate alone, not those in which it reaches the 1 kohm source. With V2 stiff, the C2 path keeps its full weight at every frequency, while Rn fades the Cn path above about 10 MHz (Rn Cn = 15 ns). The return ratio therefore sits at (C2 - Cn)/Cx, close to 0 dB, from 1 to 3 MHz and heads toward C2/Cx as the Cn path fades, just where the blocks' phase reaches 180 degrees. In HP, notch and AP the 1 kohm source with Cv fades the C2 path too, so both paths fall together and the margin is about 6 dB better. Cv fixed the soft-V2 case of the design review, but the stiff case was left out of the hand estimate.

## Attempts

Each was run in LP mode at typ on a copy of the filter level, outside the project.

| change | LP gain margin |
|---|---|
| none | 8.0 dB |
| Rn shorted | 5.0 dB |
| Rn doubled to 6 kohm | 6.8 dB |
| 3 kohm rppd between C2 and the V2 node | 13.7 dB |
| 1.5 kohm rppd between C2 and the V2 node (Rc2 C2 = Rn Cn) | 14.1 dB |

The matched 1.5 kohm resistor gives the C2 path its own fade in every mode. With it the worst margin is 14.1 dB at typ, 12.7 dB at ss_3v0_-40 and 12.3 dB at ff_3v6_105, and HP, notch and AP reach 17 to 20 dB. The step rebound at typ falls from 22% to 4.7% with a single turn.

It is not free. At typ the all-pass ripple rises from 1.87 to 2.07 dB, the notch depth goes from -22.3 to -21.5 dB and the band-pass Q from 0.947 to 0.943. We put the resistor into the filter (Xr2s, rppd w=1u l=5.75u), because the gain margin is a stability row and the all-pass row is missed with or without it. The all-pass note carries the new figure.

## Result

With Xr2s in the filter (1.5 kohm, Rn at 3 kohm, Cx at one Cu) the worst margins over the five modes were 14.1 dB at typ, 12.7 dB at ss_3v0_-40 and 11.7 dB at ff_3v6_105, all in LP and BP. The hp_step rebound was 4.7% of the step at typ, 6.6% at ss_3v0_-40 and 7.3% at ff_3v6_105.

The all-pass fix then lowered Cx to 3.8 pF, which raises the loop gain by about 2 dB and took ff_3v6_105 down to 10.1 dB with Cx at 4.0 pF. We then made both paths fade earlier. Rn at 6 kohm with 3 kohm in series with C2 gave 17.1 dB at ff_3v6_105, but the crossing run at ss_3v0_105 with fast passives gave 7.8 dB (see the note on crossed corners). Raising the C2 resistor alone to 4.5 kohm gave 13.9 dB there but 1.00 dB of all-pass ripple at ff_3v6_-40 with slow passives. We keep Rn at 9 kohm and the C2 resistor at 4.5 kohm, which fade above about 3.5 MHz.

| corner | gm_db | hp_ring_pct |
|---|---|---|
| typ | 21.8 dB (LP, BP; HP, notch and AP 24.9) | 0 |
| ss_3v0_-40 | 20.1 dB | 0 |
| ff_3v6_105 | 19.1 dB | 0 |
| ss_3v0_105, fast passives | 12.4 dB | not run |

Runs: `signoff sim signoff/cicbiquad.toml loop_uvc --corner CORNER` and `signoff sim signoff/cicbiquad.toml hp_step --corner CORNER`, and `signoff run signoff/crossings.toml` for the crossed corner.

## Second cut

Rn and the C2 series resistor became rtrims cells on the shared code, at a unit of Ru/24 (design note on trim switches), and the core is now simulated from its extracted layout with Cx at 3.6 pF. The worst margin over the five modes at the table's code is 22.7 dB at ss_3v0_-40 among the sign-off corners and 17.3 dB at ss_3v0_105 with slow passives among the crossings. At the end codes the least is 12.0 dB, at code 0 with ss_3v0_105 and fast passives, in LP and BP, and 20 mismatch samples there give 11.0 to 12.6 dB. Runs: `signoff run signoff/cicbiquad.toml` and `signoff run signoff/crossings.toml` in the CI run named in the README, and the 20-sample run of the design note on trim switches.
