# cicbiquad

cicbiquad is a continuous-time universal biquad for the analog front end of an IHP SG13G2 microcontroller. One universal voltage conveyor (UVC) and its RC network form a three-input filter with f0 = 100 kHz and Q = 1. Three 1.2 V select pins give low-pass, high-pass, band-pass, notch or all-pass, and a 4-bit code trims f0. Its main figure is supply rejection at 1 MHz, held at every corner. Every analog device is sg13_hv MOS at 3.3 V, cap_cmim or rppd from the ihp-sg13g2 kit.

The conveyor is compensated. A drawn Cx at x sets the loop's high-frequency gain, and a replica Cn at y- with two more unit resistors (Rb, Rc) cancels its terms, so the ideal response keeps f0 = 1/(4 pi Ru Cu) and Q = 1 for any Ru and Cu. With the plain network of the reference circuit the loop oscillates.

## Block diagram

```
            sel[2:0]           trim[3:0]
               |                   |
             insel x3           trimdrv
               |  V1 V2 V3         |  t, tb
  in ---+------+-----------+  rtrim x7 (R1, R2, Rb, Rc)
        |                  |       |
        |     +------------+-------+-----------------+
        |     |  network: C1, C2, Cx, Cn, Rn, Cv     |
        |     |                                      |
        |     |  uvc: follower y+, follower y-,      |
        |     |       uvc_cdiff, zbuf, zinv          |
        |     +------------------+-------------------+
        |                        | w
  vmid -+                      outbuf ---- out (10 pF)
                bias (beta multiplier with start-up) feeds every block
```

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply |
| vddl | supply | 1.2 V | logic supply for the select and trim pins |
| vmid | input | vdd/2 | mid-rail reference |
| in | input | about vmid | signal input |
| out | output | about vmid | filter output, 10 pF load |
| sel[2:0] | input | 1.2 V | bit 2 V1 (band-pass), bit 1 V2 (high-pass), bit 0 V3 (low-pass) |
| trim[3:0] | input | 1.2 V | f0 trim, code 8 nominal |

Modes are LP 001, HP 010, BP 100, notch 011 and AP 111. A cleared bit returns that input to vmid.

## Results

Every figure comes from transistor-level simulation. The conveyor core (uvc_follower, uvc_cdiff, zbuf, zinv) is simulated from its drawn layout, extracted with C only, and the other cells from their schematics with estimated wire loads. Worst is taken over the three sign-off corners and the four crossed corners, and rows marked 20 samples take the worst of 20 mismatch samples at each.

- Extracted columns: `.ci/run` on a clean clone of commit d11e1d9, 2026-12-25 (Cx 3.6 pF, rtrims unit Ru/24), in 25 min 25 s. The run on commit 2d56a7c gave the same figures in 23 min 9 s.
- Schematic column: `signoff run signoff/cicbiquad.toml` and `signoff run signoff/crossings.toml` on commit a9e0e43, 2026-12-25, before the core was drawn (core as schematics with no wire loads, Cx 3.8 pF, rtrims unit Ru/27).

| figure | limit | schematic, worst | extracted core, typ | extracted core, worst |
|---|---|---|---|---|
| PSRR at 1 MHz, LP (20 samples) | at least 20 dB | 50.5 dB, ss_3v0_105 slow passives | 53.1 dB | 51.9 dB, ss_3v0_105 slow passives |
| PSRR at 10 kHz, LP (20 samples) | at least 45 dB | 65.2 dB, ss_3v0_105 fast passives | 66.3 dB | 65.6 dB, ss_3v0_105 fast passives |
| f0 error after trim | at most 8% | 1.87%, typ | 1.87% | 1.87%, typ |
| f0 error at code 8 (stretch) | at most 20% | 19.2%, ff_3v6_105 | 1.87% | 19.3%, ff_3v6_105 |
| band-pass Q (20 samples) | 0.85 to 1.15 | 0.987 to 1.000 | 0.993 to 0.997 | 0.992 to 1.006 |
| all-pass flatness (20 samples) | at most 1.0 dB | 0.68 dB, ff_3v6_-40 slow passives | 0.20 dB | 0.53 dB, ff_3v6_-40 slow passives |
| output noise, LP, 10 Hz to 1 MHz | at most 120 uVrms | 108 uVrms, typ only | 109 uVrms | typ only |
| supply current | at most 400 uA | 210 uA, typ only | 209 uA | typ only |
| THD, 1 Vpp at 10 kHz (stretch) | at most -55 dBc | -58.9 dBc, typ only | -58.7 dBc | typ only |
| LP gain at 10 kHz after a supply ramp | -0.5 to 0.5 dB | +0.01 dB, typ | +0.01 dB | +0.01 dB, every crossing |
| modes with their shape | 5 | 5 everywhere | 5 | 5 everywhere |
| conveyor loop gain margin, five modes | at least 10 dB | 17.2 dB, ss_3v0_105 slow passives | 29.0 dB | 17.3 dB, ss_3v0_105 slow passives |
| follower phase margin | at least 50 deg | 64.4 deg, ss_3v0_-40 | 84.7 deg | 74.5 deg, ss_3v0_105 fast passives |
| zbuf phase margin | at least 50 deg | 95.0 deg, ff_3v6_105 | 95.9 deg | 94.7 deg, ff_3v6_105 |
| zinv phase margin | at least 50 deg | 65.5 deg, ff_3v6_-40 slow passives | 68.4 deg | 64.7 deg, ff_3v6_105 |
| outbuf phase margin (schematic in both) | at least 50 deg | 93.2 deg, ff_3v6_105 | 96.9 deg | 93.2 deg, ff_3v6_105 |
| bias start-up, within 5% of final | at most 20 us | 7.5 us, ss_3v0_-40 | 6.2 us | 7.5 us, ss_3v0_-40 |
| behavioural model f0 against transistors | at most 3% | not built yet | | |

The project's own rows hold at every corner and crossing in the same runs. Among them the all-pass over codes 0, 4, 8, 12 and 15 is at worst 0.77 dB (ff_3v6_-40 with slow passives, code 0), PSRR at 1 MHz over codes 52.7 dB (ss_3v0_105 with slow passives), and the conveyor loop at codes 0 and 15 12.0 dB (ss_3v0_105 with fast passives, code 0). The others cover the bias current window, the trim table and its step, port currents, insel on-resistance, each buffer's supply rejection, high-pass step ringing, the vddt drop, trim-line settling and power-up quiet. The list of what is not built or not yet judged is signoff/pending, which CI prints.

The drawn core has its own configuration, signoff/uvc_core.toml. It requires the kit's DRC deck clean and LVS matched on the four core cells, the phase margins of the follower, zbuf and zinv on the extracted cells at all three corners, and zero LU.b and wide-line spacing violations. It passes in the same CI run, and its figures are in the design note on the core layout.

![conveyor core layout](doc/uvc_core.png)

## Sources

| path | contents |
|---|---|
| xschem/{uvc_follower,uvc_cdiff,zbuf,zinv}.sch, .sym | the conveyor core, drawn in xschem, with the reason for each size beside each device |
| xschem/src/CELL.spice | device lists of the other leaf cells (lshift, bias, outbuf, insel, rtrim, rtrims, trimdrv), with the reason for each size |
| xschem/CELL.sch, .sym | schematics of those seven cells, typed out from their device lists by tools/mksch.tcl |
| spice/ | hand-written levels: uvc, filter, trim (the trim rail and drivers), cicbiquad |
| benches/ | ngspice decks and their Tcl measurement scripts |
| tools/measure.tcl, summary.tcl | measurement procedures (f0, Q, ripple, PSRR, THD) |
| layout/core.tcl, finish.py | the conveyor core drawn in Magic (uvc_follower, uvc_cdiff, zbuf, zinv), and the GDS fix-up and picture |
| tools/rules.drc, rules.tcl | the latch-up rule LU.b and the wide-line spacing rules, counted on drawn GDS |
| tests/ | tests of the measurement procedures and of the rules count, and the planted faults (a start-up gate on the wrong net, a uvc_cdiff copy drain on the wrong net in the layout script) |
| signoff/ | sign-off configuration, the specification's limits and the pending list |
| doc/ | design review table, design notes and the core's layout picture (uvc_core.png) |

The four core cells are drawn xschem schematics. The other seven (lshift, bias, outbuf, insel, rtrim, rtrims and trimdrv) are still typed out by tools/mksch.tcl from their device lists, and their schematics are generated files.

## Set-up and test

The project needs the ihp-sg13g2 kit under `$PDK_ROOT`, ngspice 45, xschem, tclsh, KLayout, a Python with KLayout's module as `$PYTHON_EXE` (for the layout test cases), make and the `signoff` command. `signoff` is the project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending.

```
make netlist                          # netlists from the schematics
make test                             # tests of the measurement procedures
signoff run signoff/cicbiquad.toml    # the whole sign-off
signoff run signoff/crossings.toml    # the four crossed corners
make layout && signoff run signoff/uvc_core.toml   # the drawn core: DRC, LVS, extracted phase margins
.ci/run                               # all of the above, as CI runs it
```

While designing:

```
make sim MODE=lp|hp|bp|notch|ap CORNER=typ|ss_3v0_-40|ff_3v6_105
make psrr CORNER=...
make buffer-psrr CORNER=...           # each buffer's own supply rejection
signoff sim signoff/cicbiquad.toml BENCH --corner typ
make rules GDS="build/layout/zbuf.gds ..."   # LU.b and wide-line spacing violations
```

`make layout` draws the four core cells with Magic into build/layout (GDS) and redraws doc/uvc_core.png. `make model-check` and `make datasheet` are not built yet and stop with a message.
