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

RESULTS_TABLE

## Sources

| path | contents |
|---|---|
| xschem/src/CELL.spice | leaf cell device lists with the reason for each size |
| xschem/CELL.sch, .sym | schematics, generated from the device lists by tools/mksch.tcl |
| spice/ | hand-written levels: uvc, filter, cicbiquad |
| benches/ | ngspice decks and their Tcl measurement scripts |
| tools/measure.tcl | measurement procedures (f0, Q, ripple, PSRR, THD) |
| tests/ | tests of the measurement procedures, and the planted faults |
| signoff/ | sign-off configuration, the specification's limits and the pending list |
| doc/ | design review table and design notes |

## Set-up and test

The project needs the ihp-sg13g2 kit under `$PDK_ROOT`, ngspice 45, xschem, tclsh, make and the `signoff` command. `signoff` is the project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending.

```
make netlist                          # netlists from the schematics
make test                             # tests of the measurement procedures
signoff run signoff/cicbiquad.toml    # the whole sign-off
.ci/run                               # all of the above, as CI runs it
```

While designing:

```
make sim MODE=lp|hp|bp|notch|ap CORNER=typ|ss_3v0_-40|ff_3v6_105
make psrr CORNER=...
make buffer-psrr CORNER=...           # each buffer's own supply rejection
signoff sim signoff/cicbiquad.toml BENCH --corner typ
```

`make layout`, `make model-check` and `make datasheet` are not built yet and stop with a message.
