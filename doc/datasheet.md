# cicbiquad datasheet

cicbiquad is a continuous-time universal biquad for the analog front end of an IHP SG13G2 microcontroller. One universal voltage conveyor and its RC network form a three-input filter with f0 = 100 kHz and Q = 1. Three select bits give low-pass, high-pass, band-pass, notch or all-pass, and a 4-bit code trims f0. Its main figure is supply rejection at 1 MHz, held at every corner. The analog part runs from 3.0 to 3.6 V and -40 to 105 C, and the ctrl register bank from 1.2 V.

Every figure below comes from the reports of `signoff run` on commit 970992e, as written by `make datasheet`:

- signoff/cicbiquad.toml ended SIGNOFF PASS at 2026-12-26 03:51 UTC
- signoff/crossings.toml ended SIGNOFF OPEN at 2026-12-26 03:48 UTC
- signoff/uvc_core.toml ended SIGNOFF PASS at 2026-12-26 03:32 UTC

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

## Performance

Each corner column gives the figure, or for rows with mismatch samples the span of the 20 samples. The crossed corners (slow and fast MOS against opposed passives) come from signoff/crossings.toml. The source says which netlist the bench simulates: the conveyor core (uvc_follower, uvc_cdiff, zbuf, zinv) from its drawn layout extracted with C only, the other leaf cells from their schematics with estimated wire loads, or the behavioural model.

f0 is read as the frequency where the low-pass phase crosses -90 degrees, which on this filter lies below the band-pass centre and below the natural frequency of the pole pair. The follower phase margins are taken with ideal 5 uA bias sources and single resistors at code 8, so they leave out the fast corner's higher bias current and the trim strings' distributed capacitance, which both lower the margin. The lowest follower margin below is the lowest on that bench, not the filter's worst case.

| row | limit | typ | ss_3v0_-40 | ff_3v6_105 | crossed corners, worst | source | status |
|---|---|---|---|---|---|---|---|
| PSRR, vdd to out, low-pass mode, 10 kHz | at least 45 dB | 70.08 to 71.20 | 73.89 to 75.91 | 72.40 to 74.71 | 72.01 | core extracted, others schematic | pass |
| PSRR, vdd to out, low-pass mode, 1 MHz | at least 20 dB | 57.80 to 61.42 | 60.03 to 66.85 | 58.74 to 64.14 | 58.06 | core extracted, others schematic | pass |
| f0 error from 100 kHz, code chosen at 27 C and 3.3 V, held at the corner's supply and temperature | at most 8 % | 0.955 | 2.36 | 2.32 |  | core extracted, others schematic | pass |
| band-pass Q | 0.85 to 1.15 | 0.985 to 0.991 | 0.994 to 1 | 0.984 to 0.989 | 0.979 | core extracted, others schematic | pass |
| all-pass magnitude, highest minus lowest, 1 kHz to 500 kHz | at most 1.0 dB | 0.207 to 0.344 | 0.318 to 0.479 | 0.293 to 0.423 | 0.446 | core extracted, others schematic | pass |
| output noise, low-pass mode, 10 Hz to 1 MHz, from .noise | at most 120 uVrms | 117.8 |  |  |  | core extracted, others schematic | pass |
| vdd current, idle, from a transient | at most 400 uA | 205.0 |  |  |  | core extracted, others schematic | pass |
| f0 error from 100 kHz at the mid trim code | at most 20 % | 0.955 | 17.33 | 20.36 |  | core extracted, others schematic | stretch, missed |
| THD, low-pass mode, 1 Vpp at 10 kHz | at most -55 dBc | -72.66 |  |  |  | core extracted, others schematic | stretch, met |
| whole circuit from a supply ramp, low-pass gain at 10 kHz | -0.5 to 0.5 dB | 0.00872 |  |  |  | core extracted, others schematic | pass |
| modes whose response has its shape: low-pass, high-pass, band-pass, notch, all-pass | at least 5 | 5 | 5 | 5 | 5 | core extracted, others schematic | pass |
| gain margin of the conveyor loop, broken at z- into C1, where its phase crosses -180 degrees above 1 MHz | at least 10 dB | 16.70 | 15.60 | 17.22 | 15.20 | core extracted, others schematic | pass |
| phase margin, the worse of the y+ and y- followers, each with its class-AB stage and load | at least 50 deg | 75.21 | 69.56 | 78.50 | 67.26 | extracted | pass |
| phase margin, z+ Miller follower with its load | at least 50 deg | 95.49 | 96.27 | 94.18 | 94.54 | extracted | pass |
| phase margin, z- inverter with its load | at least 50 deg | 68.01 | 68.35 | 64.28 | 66.71 | extracted | pass |
| phase margin, output buffer with 10 pF | at least 50 deg | 85.42 | 86.32 | 83.38 | 83.67 | schematic | pass |
| bias current within 5% of final, counted from the start of a 10 us supply ramp | at most 20 us | 6.40 | 7.89 | 5.19 | 6.78 | schematic | pass |
| behavioural model f0 against the transistors at the same corner | at most 3 % | 0.113 | 0.195 | 0.074 |  | model against transistors | pass |
| self-checking bench failures | at most 0 | 0 |  |  |  | RTL in Icarus | pass |
| outputs unknown after reset, in Icarus | at most 0 | 0 |  |  |  | RTL in Icarus | pass |
| worst setup slack, slow and fast corners | at least 0 ns | 8.87 |  |  |  | ctrl routed by OpenROAD | pass |
| worst hold slack, slow and fast corners | at least 0 ns | 0.139 |  |  |  | ctrl routed by OpenROAD | pass |
| routing and antenna violations | at most 0 | 0 |  |  |  | ctrl routed by OpenROAD | pass |
| THD at out, band-pass, 1 Vpp at 100 kHz through 1 kohm into 10 pF, ten periods after 30 us; -50 dBc is the aim | at most -40 dBc | -50.34 | -45.68 | -53.51 | -42.85 | core extracted, others schematic | pass |
| THD at out, high-pass, 1 Vpp at 100 kHz; -50 dBc is the aim | at most -40 dBc | -47.47 | -47.84 | -50.76 | -41.29 | core extracted, others schematic | pass |
| THD at out, all-pass, 0.7 Vpp at 100 kHz, where x swings about 1.5 Vpp; -50 dBc is the aim | at most -40 dBc | -45.80 | -44.96 | -50.05 | -39.68 | core extracted, others schematic | pass |
| output within 1 mV of its new level after each write through ctrl (LP, BP, LP, trim 8 to 4), 100 mV input step; a Q = 1 section at 100 kHz needs about 15 us | at most 20 us | 13.56 | 16.25 | 11.19 |  | core extracted, others schematic, ctrl RTL in d_cosim | pass |
| writes through ctrl whose output level lands within 5 mV of the ideal (100 mV above vmid in LP, vmid in BP) | at least 4 | 4 | 4 | 4 |  | core extracted, others schematic, ctrl RTL in d_cosim | pass |
| high-pass step of 50 mV, largest rebound against the ideal fall within 2 us of the peak, in % of the step | at most 10 % | 0 | 0 | 0 |  | core extracted, others schematic | pass |
| all-pass magnitude, highest minus lowest from 1 kHz to 500 kHz, worst of codes 0, 4, 8, 12 and 15 | at most 1.0 dB | 0.491 | 0.562 | 0.427 | 0.562 | core extracted, others schematic | pass |
| PSRR at 1 MHz, low-pass, worst of codes 0, 15 and the table's; 40 dB is the aim | at least 20 dB | 59.69 | 63.73 | 60.56 | 59.12 | core extracted, others schematic | pass |
| conducting-state bias current, the final value of the startup row; 5 uA by design, constant-gm spread at the corners | 3 to 8 uA | 5.00 | 3.74 | 7.22 | 7.71 | schematic | pass |
| the code that the benches read from the trim table is the one the search chose | at least 1 | 1 | 1 | 1 |  | core extracted, others schematic | pass |
| x current for 1 uA into y+, bare conveyor at 1 kHz | 0.95 to 1.05 uA | 0.982 | 0.985 | 0.977 | 0.974 | extracted | pass |
| x current for 1 uA into y-, bare conveyor at 1 kHz | -1.05 to -0.95 uA | -0.982 | -0.985 | -0.979 | -0.975 | extracted | pass |
| worst on-resistance of the insel gates over the signal range | at most 300 ohm | 127.5 | 180.6 | 101.8 | 209.0 | schematic | pass |
| PSRR, vdd to out, low-pass mode, worst from 1 kHz to 50 MHz where the CPU's clock and its harmonics sit; 40 dB is the aim | at least 30 dB | 38.57 | 38.67 | 39.20 | 37.06 | core extracted, others schematic | pass |
| PSRR, vdd to out, all-pass mode, worst from 1 kHz to 50 MHz; 40 dB is the aim | at least 30 dB | 38.35 | 38.71 | 38.35 | 37.11 | core extracted, others schematic | pass |
| outbuf's own supply rejection, worst from 1 kHz to 50 MHz, held at its share at 1 MHz | at least 36 dB | 52.80 | 51.69 | 53.46 |  | schematic | pass |
| cap_cmim area of the whole filter, kept for both f0 ranges against the kit's 174800 um2 a chip (MIM.gR); 40000 um2 is the aim | at most 70000 um2 | 28559 |  |  |  | core extracted, others schematic | pass |
| largest single cap_cmim, against the kit's MIM.g limit | at most 5625 um2 | 3327.0 |  |  |  | core extracted, others schematic | pass |
| follower's own supply rejection at 1 MHz, the worse of y+ and y- | at least 36 dB | 58.19 | 58.76 | 55.68 |  | extracted | pass |
| zbuf's own supply rejection at 1 MHz | at least 33 dB | 71.13 | 72.14 | 69.85 |  | extracted | pass |
| zinv's own supply rejection at 1 MHz | at least 33 dB | 58.08 | 58.91 | 57.03 |  | extracted | pass |
| outbuf's own supply rejection at 1 MHz | at least 36 dB | 80.59 | 78.69 | 79.75 |  | schematic | pass |
| trim rail below vdd, from leakage through its 250 kohm filter | at most 20 mV | 0.238 | 0.234 | 1.12 |  | schematic | pass |
| every trim line within 5% of vdd of its final level, from the start of a 10 us supply ramp | at most 20 us | 14.77 | 15.12 | 14.37 | 15.82 | schematic | pass |
| every trim line within 5% of vdd of its final level in the whole filter's power-up | at most 20 us | 14.72 |  |  | 15.85 | core extracted, others schematic | pass |
| largest f0 step between adjacent codes, from the rtrim resistance at each code | at most 8 % | 7.43 | 7.38 | 7.42 |  | schematic | pass |
| output less its 10 kHz tone, peak to peak, 200 us to 700 us after the supply ramp starts | at most 5 mVpp | 0.00282 |  |  | 0.00633 | core extracted, others schematic | pass |
| behavioural model f0 from 100 kHz at the table code, with parameters from block simulations | at most 8 % | 0.843 | 2.56 | 2.25 |  | model against transistors | pass |
| behavioural model band-pass Q | 0.85 to 1.15 | 0.99 | 0.998 | 0.99 |  | model against transistors | pass |
| behavioural model all-pass magnitude, highest minus lowest on 21 log points from 1 kHz to 500 kHz | at most 1.0 dB | 0.38 | 0.501 | 0.442 |  | model against transistors | pass |

### Crossed corners only

These rows of signoff/crossings.toml have no counterpart in the main configuration.

| row | limit | ff_3v0_105_wcs | ff_3v6_-40_wcs | ss_3v0_105_bcs | ss_3v0_105_wcs | source | status |
|---|---|---|---|---|---|---|---|
| gain margin of the conveyor loop at codes 0 and 15, worst of five modes | at least 10 dB |  |  | 12.42 to 17.65 | 13.52 to 19.73 | core extracted, others schematic | pass |
| whole circuit from a supply ramp, low-pass gain at 10 kHz | -0.5 to 0.5 dB | 0.00401 | 0.00421 | 0.0105 | 0.00231 | core extracted, others schematic | pass |

### Drawn core

The follower row is taken as in the performance table, with ideal 5 uA bias sources and single resistors at code 8.

| row | limit | typ | ss_3v0_-40 | ff_3v6_105 | crossed corners, worst | source | status |
|---|---|---|---|---|---|---|---|
| phase margin, the worse of the y+ and y- followers, each with its class-AB stage and load, extracted | at least 50 deg | 75.21 | 69.56 | 78.50 |  | extracted | pass |
| phase margin, z+ Miller follower with its load, extracted | at least 50 deg | 95.49 | 96.27 | 94.18 |  | extracted | pass |
| phase margin, z- inverter with its load, extracted | at least 50 deg | 68.01 | 68.35 | 64.28 |  | extracted | pass |
| N+ areas outside a well farther than 20 um from a substrate tie (LU.b), drawn core | at most 0 | 0 |  |  |  | drawn layout | pass |
| Metal1 gaps under 0.22 um beside a line wider than 0.3 um over a run above 1 um | at most 0 | 0 |  |  |  | drawn layout | pass |
| Metal2 to Metal5 gaps under 0.24 um beside a line wider than 0.39 um over a run above 1 um | at most 0 | 0 |  |  |  | drawn layout | pass |
| Metal1 to Metal5 gaps under 0.6 um where width and run both pass 10 um | at most 0 | 0 |  |  |  | drawn layout | pass |
| TopMetal2 gaps under 5 um beside a line wider than 5 um over a run above 50 um | at most 0 | 0 |  |  |  | drawn layout | pass |

- DRC, the kit's deck: pass (uvc_cdiff pass, uvc_follower pass, zbuf pass, zinv pass)
- LVS against the schematics: pass (uvc_cdiff pass, uvc_follower pass, zbuf pass, zinv pass)
- extraction, C only: pass (uvc_cdiff pass, uvc_follower pass, zbuf pass, zinv pass)

## Plots

### The five modes at the three corners

![The five modes at the three corners](plots/modes.png)

### Supply rejection against frequency

![Supply rejection against frequency](plots/psrr.png)

### All-pass magnitude over the mismatch samples

![All-pass magnitude over the mismatch samples](plots/allpass.png)

### Output noise density and each block's share

![Output noise density and each block's share](plots/noise.png)

### Conveyor loop gain

![Conveyor loop gain](plots/loop.png)

### Bias start-up on the 10 us supply ramp

![Bias start-up on the 10 us supply ramp](plots/startup.png)

### Mode and trim change under ctrl

![Mode and trim change under ctrl](plots/mode_change.png)

### Conveyor core layout

![conveyor core layout](uvc_core.png)

## Pending

Rows and parts not met or not built yet, as signoff/pending lists them:

```
outbuf:spec:pm_outbuf    outbuf is not drawn yet; the row is met on the schematic at the three corners (outbuf:spec:pm_outbuf/schematic), and the extracted cell comes with the drawn outbuf
core_matching    the core redrawn with dummy gates on each pair's diffusion and dummy units at the ends of every matched resistor row, and a matching check of the project's own with rows and a planted reordered pair, are not built yet (review of the signed-off filter, findings 3 to 5)
model_over_frequency    the model's block transfers fitted from 1 kHz to 10 MHz and checked at frequencies the fit did not use, and its warnings on unknown pins and a low supply, are not built yet (review of the signed-off filter, finding 7)
mode_change_trim    a mode-change row that fails when the trim pins are held is not built yet (review of the signed-off filter, finding 8)
crossings:spec:thd_f0_ap    all-pass at 0.7 Vpp and f0 gives -39.68 dBc at ff_3v6_-40_wcs in CI on 71eb32d (-39.73 dBc in the review run) against the -40 dBc budget, and -39.2 to -39.4 dBc at 0.5 and 0.6 Vpp there, with the second harmonic dominant and y- carrying -35 dBc of its own (review of the headroom change, finding 2; not mended yet, first attempt still to make)
thd_f0_codes    band-pass at 1 Vpp and f0 at ss_3v0_105_wcs gives -39.89 dBc at trim code 0, where the mirror-side self-cascodes keep 44 to 63 mV at the x peak, and -39.94 dBc as mean plus three sigma over 20 samples at the table's code; no row reads thd_f0 at the end codes yet (review of the headroom change, finding 1)
f0_untrimmed_stretch    the stretch row f0_untrimmed (at most 20% at code 8, with f0 read where the low-pass phase crosses -90 degrees, below the band-pass centre and the natural frequency of the pole pair) reads 20.36% at ff_3v6_105 in CI on 71eb32d, against 19.3% before the headroom change raised f0 at code 8 by about 1%; a stretch row gates nothing, and the plan expects about 23% there
```
