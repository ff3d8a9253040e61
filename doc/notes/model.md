# Behavioural model

cicbiquad_model is a timed real-number SystemVerilog model of the whole filter, for the chip's simulations and for records too long for the transistors. It steps at a fixed 5 ns by Heun's method and runs in Icarus (`iverilog -g2012`). The mode and trim pins are read every step, so a write from the ctrl logic acts during a run. Its defaults are the plan's design values (Ru 159 kohm at code 8, Cu 5 pF, unity port gains, no supply transfer, no source resistance), and the model bench overrides them with figures from block simulations at its corner.

## Equations

Voltages are taken from vss, and every block works on its deviation from vmid. The states are w, x, y+, y-, z-, out, the voltage across C2, the voltage across Cn, the V2 node, the lagged supply, and V1 and V3 as seen through their resistor strings (at x, at w and at y-). V1, V3 and the shared in pin are resistive nodes, solved at each evaluation from the states.

- w: (C1 + Cw) dw/dt = (V3 - w)/R1 + C1 dz-/dt + supply current into w.
- x: Cx dx/dt = (V1 - x)/R2 + (V3 - x)/Rc - gx (x - vmid) - (Giy+ Iy+ + Giy- Iy-) + supply current into x.
- Iy+ = -I(C2) - Cy+ dy+/dt, with I(C2) = (y+ - VC2 - V2)/Rs2 and C2 dVC2/dt = I(C2).
- Iy- = (V1 - y-)/Rb - I(Cn) - Cy- dy-/dt, with I(Cn) = (y- - VCn)/Rn and Cn dVCn/dt = I(Cn).
- Cv dV2/dt = I(C2) + (V2 gate side - V2)/Ron. V2 relaxes in about 2 ns through a deselected gate, faster than the step, so it is advanced by its exact exponential toward a target that moves linearly over the step.
- Followers: tau dy/dt = vmid + Gy (w - vmid) + supply term - y, one pole each.
- z path: tau_z dz-/dt = vmid - Gz (x - vmid) + supply term - z-, one pole for zbuf, zinv and the copies.
- Output: tau_out dout/dt = vmid + Gout (w - vmid) + supply term - out.
- Supply term of a block: k0 (vdd - vdd_ref) + kc dvdd/dt, with the slope read through a lag of two steps.
- String delay: tau_R dV/dt = Vfar - V for the far end of R1, R2, Rb and Rc as seen at its near end.

With ideal blocks and Rs2 and Rn at zero this network gives Vw (4 s^2 Ru^2 Cu^2 + 2 s Ru Cu + 1) = V3 + 4 s^2 Ru^2 Cu^2 V2 - 2 s Ru Cu V1. Rs2 and Rn (Ru/24 and 2 Ru/24) let the C2 and Cn paths fade above about 2.4 MHz, which already moves the ideal band-pass Q to 0.988 at f0. A pole faster than the step is slowed to the step, because the explicit step is stable only for poles no faster than itself.

## Parameters and their sources

Every parameter comes from one of four ngspice decks that the model bench writes at its corner, with the corner's header and the cells that signoff supplies (the conveyor core extracted, the rest as schematics). None is fitted to the whole filter's response.

| parameters | deck | how |
|---|---|---|
| rtrim and rtrims at codes 0 to 15 | passives | DC, 0.1 V across each cell, on the filter's trim rail and trimdrv |
| insel on-resistance (in gate and vmid gate) | passives | DC, 10 uA at mid-signal, as the insel bench |
| C1, C2, Cv, Cn, drawn Cx, wire loads | passives | each cap_cmim and cparasitic instance of the filter's CAPACITORS and WIRE LOADS sections alone, AC at 100 kHz, summed by node pair |
| follower gains and poles | conveyor, instance a | uvc with the bias cell and the filter's loads at the code (C2, Rs2, Cv to vmid through the gate, Rb, Cn, Rn, C1 on z-), w driven |
| z path gain and pole, x port conductance and capacitance | conveyor, instance a | x driven through its holding source |
| copy gains Giy+ and Giy-, copy delay | conveyor, instance b | bare uvc, current into y+ or y-, x held |
| w, y+ and y- port capacitance | conveyor, instance b | bare uvc with the y- follower's input split off from w, each input driven alone |
| outbuf gain, pole and input capacitance | conveyor, instance c | outbuf with 10 pF |
| supply terms of followers, z path, outbuf and copies into x | conveyor | vdd driven, block inputs held |
| supply current into x and w | network | trim rail and every resistor string of the filter, port and gate nodes held, vdd driven |
| string delays and near-end capacitance | network | V1 or V3 driven alone, x, w and y- driven for their own capacitance |

Gains are read at 1 kHz. Each pole carries the block's own excess phase at 100 kHz, where f0, Q and the all-pass are decided. A supply term meets the block's magnitude at 10 kHz and at 1 MHz, with the sign of its 10 kHz real part and of its 1 MHz imaginary part.

The code is the one the whole-filter benches use at the corner (the trim table). The same bench runs the whole filter on transistors through benches/harness.spice wiring (1 kohm source, 10 pF load) and measures f0, Q, ripple and PSRR with tools/measure.tcl, then runs the model's testbench, which drives sines and correlates whole periods after 20 us of settling. f0 and the band-pass edges are found by secant search in log frequency, and the all-pass on 21 log points from 1 kHz to 500 kHz.

## Figures

Runs: `signoff sim signoff/cicbiquad.toml model --corner CORNER` on commit 0d665a6, typ alone (74 s) and the two extremes side by side (92 s at ss_3v0_-40, 90 s at ff_3v6_105). The Icarus run takes about 35 s of each. `make model-check CORNER=typ` gave the same typ figures in 81 s. To shorten CI, the bench now runs the whole-filter deck beside the block decks, and the testbench as four processes (the f0, Q and supply figures, and the all-pass points shared by turns among three). At typ that took the bench from 68 s to 61 s with the same figures, except the all-pass ripple (0.3104 dB instead of 0.3096 dB), because each process settles from its own start.

| figure | typ, transistors | typ, model | ss_3v0_-40, transistors | ss_3v0_-40, model | ff_3v6_105, transistors | ff_3v6_105, model |
|---|---|---|---|---|---|---|
| code | 8 | | 4 | | 12 | |
| low-pass f0 | 98.14 kHz | 98.18 kHz | 101.47 kHz | 101.63 kHz | 100.36 kHz | 100.40 kHz |
| f0 difference (model_f0, at most 3%) | | 0.05% | | 0.16% | | 0.04% |
| band-pass Q | 0.995 | 0.992 | 1.000 | 0.996 | 0.995 | 0.993 |
| all-pass ripple | 0.17 dB | 0.30 dB | 0.28 dB | 0.37 dB | 0.17 dB | 0.35 dB |
| PSRR at 10 kHz | 66.7 dB | 64.3 dB | 72.2 dB | 70.2 dB | 66.3 dB | 68.8 dB |
| PSRR at 1 MHz | 53.9 dB | 56.4 dB | 55.2 dB | 57.7 dB | 53.8 dB | 56.0 dB |

At typ the bench gives Ru 159.8 kohm, C1 10.0 pF, Cx 4.01 pF in total (3.6 pF drawn, 0.35 pF from the strings, 59 fF of wiring and port), follower gains 0.9999 and 0.990, copy gains 0.994 and -0.981, follower poles 5.0 and 9.2 MHz, z path 5.5 MHz and string delays of 35 ns for R2, Rc and Rb and 11 ns for R1. At its defaults the testbench gives f0 = 99.85 kHz, Q = 0.988 and 0.81 dB of all-pass ripple. A frequency-domain solution of the same equations (a scratch script, not kept) gave 99.83 kHz and 0.988, so the time step adds less than 0.02% to f0. With every rtrims resistance set to 400 ohm and a 1 ns step, which leaves the C2 and Cn paths flat to 40 MHz, the model gives f0 = 99.97 kHz, Q = 0.9993 and 0.07 dB of ripple against the exact equation's 100.10 kHz, 1 and 0 dB, the rest being the 2 ns default poles (a testbench run with those overrides, outside the bench).

## Fault

tests/faults/c1_unit_missing.patch leaves Xc1b out of the filter, so C1 is one Cu. `signoff run signoff/cicbiquad.toml --only faults -j 2` failed the model_f0_target row at all three corners (66.7% to 71.8% from 100 kHz). The model still agreed with the transistors there, 166.7 kHz against 166.1 kHz at typ, so the locked model_f0 row alone would not catch it. That run was stopped after the fault's own run, before its clean rerun of every row had finished.

## Traps

- The resistor strings set the band-pass Q and the all-pass. With only their DC resistance the model gave Q 1.024 and 0.88 dB of ripple at typ against 0.995 and 0.17 dB. Each rtrim cell is a distributed line of about 0.3 pF with trim switches at one end. Its near-end capacitance (0.35 pF at x) and the delay of two cells in series (35 ns, 1.3 degrees at 100 kHz) brought the model to 0.992 and 0.30 dB.
- Copy gains read with the filter's loads on y+ include the current lost into C2, which the model already computes, and read 1.2 degrees late at 100 kHz. They are read on the bare conveyor.
- A pole fitted at 1 MHz put 20% more excess phase into the band than the blocks have there, so each pole is fitted at 100 kHz. The supply terms keep the 1 MHz fit.
- Icarus 13 has no unpacked array parameters, so the trim tables are 32 scalar parameters copied into arrays. It runs about 25 us per Heun step, so the step is 5 ns and the sine is turned by a rotation rather than a sine call.
- An ngspice `let` after the first analysis lives in that analysis's plot, so a later `alter` could not see it and the code sweep ran every code at code 0 without failing. The bench now stops on any ngspice error line.
- The all-pass ripple is the figure the model reproduces worst (0.1 to 0.2 dB high), because the strings are lumped to one delay and one end capacitance each, and their inner nodes and the switches' own code dependence are left out.
