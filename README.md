# cicbiquad

cicbiquad is a continuous-time universal biquad for the analog front end of an IHP SG13G2 microcontroller. One universal voltage conveyor (UVC) and its RC network form a three-input filter with f0 = 100 kHz and Q = 1. Three 1.2 V select pins give low-pass, high-pass, band-pass, notch or all-pass, and a 4-bit code trims f0. Its main figure is supply rejection at 1 MHz, held at every corner. Every analog device is sg13_hv MOS at 3.3 V, cap_cmim or rppd from the ihp-sg13g2 kit.

The conveyor is compensated. A drawn Cx at x sets the loop's high-frequency gain, and a replica Cn at y- with two more unit resistors (Rb, Rc) cancels its terms, so the ideal response keeps f0 = 1/(4 pi Ru Cu) and Q = 1 for any Ru and Cu. With the plain network of the reference circuit the loop oscillates.

## Block diagram

```
                  ctrl (1.2 V register bank)
               |                   |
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

## Registers

The pins sel and trim are driven by ctrl, a register bank at 1.2 V on the kit's sg13g2 standard cells (rtl/ctrl.sv). Mode and trim load together on one write strobe, so every pin changes on the same clock edge, and every pin comes straight from a flip-flop.

| port | direction | width | function |
|---|---|---|---|
| clk | input | 1 | bus clock, 50 MHz |
| rst_n | input | 1 | reset, asserted low asynchronously, released by the SoC's reset synchroniser |
| wr_en | input | 1 | write strobe, one clock |
| wdata | input | 8 | write data, laid out as CTRL |
| rdata | output | 8 | CTRL read back |
| sel | output | 3 | to the filter's sel pins |
| trim | output | 4 | to the filter's trim pins |

CTRL is the only register.

| bits | field | access | reset | function |
|---|---|---|---|---|
| 2:0 | MODE | read, write | 000 | drives sel: LP 001, HP 010, BP 100, notch 011, AP 111, idle 000 |
| 3 | ERR | read only | 0 | set by a rejected write, cleared by the next accepted write or by reset |
| 7:4 | TRIM | read, write | 1000 | drives trim, code 8 nominal |

A write whose MODE is 101 or 110 is rejected. It changes neither MODE nor TRIM and sets ERR. Reset gives mode 000, which returns every filter input to vmid, and trim code 8.

## Results

Every figure comes from transistor-level simulation, except the model's own, which come from the behavioural model with its parameters from block simulations at the same corner. The conveyor core (uvc_follower, uvc_cdiff, zbuf, zinv) is simulated from its drawn layout, extracted with C only, and the other cells from their schematics with estimated wire loads. Worst is taken over the three sign-off corners and the four crossed corners, and rows marked 20 samples take the worst of 20 mismatch samples at each.

The figures come from `.ci/run` on a clean clone of commit 970992e, 2026-12-26, in 21 min 54 s and 9322 CPU seconds on 8 cores: cicbiquad and uvc_core ended in SIGNOFF PASS, crossings and outbuf in SIGNOFF OPEN, with only rows of signoff/pending open. doc/datasheet.md, written by that run's `make datasheet`, gives every row at every corner with its source, and its plots are in doc/plots. Later commits changed documents only.

| figure | limit | typ | worst |
|---|---|---|---|
| PSRR at 1 MHz, LP (20 samples) | at least 20 dB | 57.8 to 61.4 dB | 57.8 dB, typ |
| PSRR at 10 kHz, LP (20 samples) | at least 45 dB | 70.1 to 71.2 dB | 70.1 dB, typ |
| f0 error after trim, at the LP -90 degree point | at most 8% | 0.95% | 2.36%, ss_3v0_-40 |
| f0 error at code 8, at the LP -90 degree point (stretch) | at most 20% | 0.95% | 20.4%, ff_3v6_105, missed |
| band-pass Q (20 samples) | 0.85 to 1.15 | 0.985 to 0.991 | 0.979 to 1.005 |
| all-pass flatness (20 samples) | at most 1.0 dB | 0.21 to 0.34 dB | 0.48 dB, ss_3v0_-40 |
| output noise, LP, 10 Hz to 1 MHz | at most 120 uVrms | 117.8 uVrms | typ only |
| supply current | at most 400 uA | 205 uA | typ only |
| THD, 1 Vpp at 10 kHz (stretch) | at most -55 dBc | -72.7 dBc | typ only |
| LP gain at 10 kHz after a supply ramp | -0.5 to 0.5 dB | +0.009 dB | +0.002 to +0.010 dB at the crossings |
| modes with their shape | 5 | 5 | 5 everywhere |
| conveyor loop gain margin, five modes | at least 10 dB | 16.7 dB | 15.2 dB, ff_3v0_105 slow passives |
| follower phase margin, ideal 5 uA bias and single resistors at code 8 | at least 50 deg | 75.2 deg | lowest on that bench 67.3 deg, ss_3v0_105 fast passives |
| zbuf phase margin | at least 50 deg | 95.5 deg | 94.2 deg, ff_3v6_105 |
| zinv phase margin | at least 50 deg | 68.0 deg | 64.3 deg, ff_3v6_105 |
| outbuf phase margin (schematic) | at least 50 deg | 85.4 deg | 83.4 deg, ff_3v6_105 |
| bias start-up, within 5% of final | at most 20 us | 6.4 us | 7.9 us, ss_3v0_-40 |
| behavioural model f0 against transistors | at most 3% | 0.11% | 0.20%, ss_3v0_-40 |
| ctrl testbench failures (22754 checks) | 0 | 0 | RTL and mapped cells |
| ctrl outputs unknown after reset | 0 | 0 | RTL and mapped cells |
| ctrl setup slack, slow and fast, 5% derate | at least 0 ns | | 8.87 ns, slow |
| ctrl hold slack, slow and fast, 5% derate | at least 0 ns | | 0.139 ns, fast |
| ctrl routing and antenna violations | 0 | | 0 |

The trim bench reads f0 as the frequency where the low-pass phase crosses -90 degrees. On this filter that point lies below the band-pass centre and below the natural frequency of the pole pair, so the f0 errors above understate how far the band-pass peak sits from 100 kHz. At the table's code the low-pass crosses -90 degrees at 99.0, 102.4 and 97.7 kHz at typ, ss_3v0_-40 and ff_3v6_105, and the band-pass peaks at 103.6, 107.5 and 102.2 kHz. Of these readings the band-pass peak at ss_3v0_-40, 7.5% above 100 kHz, comes nearest the 8% limit. These are nominal runs of the modes and bandpass benches on commit efac898 (`signoff sim signoff/cicbiquad.toml BENCH --corner CORNER --samples 0`).

The follower margins come from the loop_follower bench, which biases both followers and uvc_cdiff from ideal 5 uA sources at every corner and loads y+ and y- with single rppd resistors sized for code 8. They leave out the fast corner's higher bias current and the distributed capacitance of the trim strings, which both lower the margin, so the lowest figure on that bench is not the filter's worst case.

The project's own rows on large signal, wide-band supply rejection and MIM, from the same CI run:

| figure | limit | typ | worst |
|---|---|---|---|
| THD at f0, BP, 1 Vpp | at most -40 dBc (aim -50) | -50.3 dBc | -42.9 dBc, ss_3v0_105 slow passives |
| THD at f0, HP, 1 Vpp | at most -40 dBc (aim -50) | -47.5 dBc | -41.3 dBc, ff_3v6_-40 slow passives |
| THD at f0, AP, 0.7 Vpp | at most -40 dBc (aim -50) | -45.8 dBc | -39.7 dBc, ff_3v6_-40 slow passives, missed and pending |
| PSRR, LP, worst from 1 kHz to 50 MHz | at least 30 dB (aim 40) | 38.6 dB | 37.1 dB, ss_3v0_105 fast passives |
| PSRR, AP, worst from 1 kHz to 50 MHz | at least 30 dB (aim 40) | 38.4 dB | 37.1 dB, ss_3v0_105 fast passives |
| outbuf's own PSRR, worst from 1 kHz to 50 MHz | at least 36 dB | 52.8 dB | 51.7 dB, ss_3v0_-40 |
| cap_cmim area of the whole filter | at most 70000 um2 (aim 40000) | 28559 um2 | |
| largest cap_cmim (MIM.g) | at most 5625 um2 | 3327 um2 | |

`make swing` gives the input level for -40 dBc at f0 as 1.61, 1.27, 1.28 and 0.80 Vpp in LP, HP, BP and AP at typ, and 1.51, 1.14, 1.14 and 0.76 Vpp at ss_3v0_-40 (design note on large-signal distortion).

The other project rows hold at every corner and crossing in the same run. Among them the all-pass over codes 0, 4, 8, 12 and 15 is at worst 0.56 dB (ff_3v6_-40 with slow passives), PSRR at 1 MHz over codes 59.1 dB (ss_3v0_105 with fast passives), and the conveyor loop at codes 0 and 15 12.4 dB (ss_3v0_105 with fast passives, code 0). The whole filter under ctrl settles within 1 mV after each write of a mode or trim code in at most 16.3 us (ss_3v0_-40) against 20 us. The model's own f0 is within 2.6% of 100 kHz, its Q 0.990 to 0.998 and its all-pass ripple at most 0.50 dB. The others cover the bias current window, the trim table and its step, port currents, insel on-resistance, each buffer's supply rejection, high-pass step ringing, the vddt drop, trim-line settling and power-up quiet.

signoff/pending, which CI prints, lists what is not met or not built: outbuf's layout (its row is met on the schematic), the all-pass THD at f0 at ff_3v6_-40 with slow passives (-39.7 dBc), band-pass THD at f0 at trim code 0 at ss_3v0_105 with slow passives (-39.9 dBc in a review run, read by no row yet), the stretch row on untrimmed f0 (20.4% at ff_3v6_105, at the low-pass -90 degree point), and three findings of the review of the signed-off filter that are not built yet (the matched core and its check, the model over frequency, a mode-change row that sees the trim).

The drawn core has its own configuration, signoff/uvc_core.toml. It requires the kit's DRC deck clean and LVS matched on the four core cells, the phase margins of the follower, zbuf and zinv on the extracted cells at all three corners, and zero LU.b and wide-line spacing violations. It passes in the same CI run, and its figures are in the design note on the core layout.

![conveyor core layout](doc/uvc_core.png)

## Sources

| path | contents |
|---|---|
| xschem/CELL.sch, .sym | every leaf cell drawn in xschem, with the reason for each size beside each device |
| xschem/rtrim.tcl | types out the two regular trim strings, xschem/rtrim.sch and xschem/rtrims.sch, which are generated files |
| spice/ | hand-written levels: uvc, filter, trim (the trim rail and drivers), cicbiquad |
| rtl/ctrl.sv | the ctrl register bank |
| model/cicbiquad_model.sv, model_tb.sv | the timed real-number model of the filter and its measurement testbench |
| flow/ | ctrl through the kit's stock OpenROAD flow: config, SDC, run script and slack report |
| benches/ | ngspice decks and their Tcl measurement scripts, the model bench, ctrl's testbench and reset test, the mode change bench and its CPU writes |
| tools/measure.tcl, summary.tcl | measurement procedures (f0, Q, ripple, PSRR and its worst over a band, THD, harmonics, the level at which a figure reaches a limit) |
| tools/mim.tcl | the count of cap_cmim area through the netlists' hierarchy |
| tools/decks.tcl | the launcher that the model and swing benches share, one ngspice process a deck |
| tools/model_table.tcl, datasheet.py | the model-check table, and the datasheet and its plots |
| layout/core.tcl, finish.py | the conveyor core drawn in Magic (uvc_follower, uvc_cdiff, zbuf, zinv), and the GDS fix-up and picture |
| tools/rules.drc, rules.tcl | the latch-up rule LU.b and the wide-line spacing rules, counted on drawn GDS |
| tests/ | tests of the measurement procedures, of the MIM count and of the rules count, and the planted faults: a start-up gate on the wrong net, a uvc_cdiff copy drain on the wrong net in the layout script, a C1 unit left out, and ctrl loading trim a clock after mode |
| signoff/ | sign-off configuration, the specification's limits and the pending list |
| doc/ | datasheet and its plots, design review table, design notes and the core's layout picture (uvc_core.png) |

## Set-up and test

The project needs the ihp-sg13g2 kit under `$PDK_ROOT`, ngspice 45 with d_cosim, xschem, tclsh, KLayout, a Python with KLayout's module as `$PYTHON_EXE` (for the layout test cases), Icarus Verilog, Yosys, the OpenROAD flow scripts under `$FLOW_HOME`, make, a python3 with venv, and the `signoff` command. `signoff` is the project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending.

```
make netlist rtl                      # netlists from the schematics, ctrl compiled for d_cosim
make test                             # tests of the measurement procedures
signoff run signoff/cicbiquad.toml    # the whole sign-off
signoff run signoff/crossings.toml    # the four crossed corners
signoff run signoff/outbuf.toml       # outbuf's own row, open until outbuf is drawn
make layout && signoff run signoff/uvc_core.toml   # the drawn core: DRC, LVS, extracted phase margins
make datasheet                        # doc/datasheet.md and doc/plots from the last reports
.ci/run                               # all of the above, as CI runs it
```

While designing:

```
make sim MODE=lp|hp|bp|notch|ap CORNER=typ|ss_3v0_-40|ff_3v6_105
make psrr CORNER=...
make buffer-psrr CORNER=...           # each buffer's own supply rejection
make swing CORNER=...                 # input level at f0 for -40 dBc and 1 dB compression, every mode
make model-check CORNER=...           # model and transistors side by side
make logic                            # ctrl's testbench and reset test
make flow                             # ctrl through OpenROAD, with its slack and violations
signoff sim signoff/cicbiquad.toml BENCH --corner typ
make rules GDS="build/layout/zbuf.gds ..."   # LU.b and wide-line spacing violations
```

`make layout` draws the four core cells with Magic into build/layout (GDS) and redraws doc/uvc_core.png. `make datasheet` installs matplotlib in a virtual environment under build/ and, where a configuration has no report yet, runs its sign-off first.
