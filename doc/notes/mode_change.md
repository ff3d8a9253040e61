# Mode and trim change under ctrl

The whole filter changes mode and trim code while ctrl drives its pins, in one ngspice run with ctrl's RTL inside d_cosim (Icarus). This is the only bench in which the logic acts during the run. Every analog block is the same netlist as in the other whole-filter benches, so the conveyor core is extracted and the other cells are schematics.

## Bench

- The CPU's writes come from a d_source file (benches/mode_change.stim). Reset is asserted at 0.1 us and released at 1 us, then four writes follow: LP with code 8 at 5 us, BP at 65 us, LP at 125 us, and LP with code 4 at 185 us. The 50 MHz bus clock runs only around each write, as a gated peripheral clock does, so the analog solver is not stopped at every clock edge for 245 us.
- ctrl's sel and trim outputs reach the filter's pins through a dac_bridge at vddl and 1 kohm each, as a standard cell and its wiring would drive them.
- The input is a DC step of 100 mV above vmid through the bench's 1 kohm. Low-pass passes it, band-pass blocks it, so each mode change moves the output by the full step, and the trim change leaves the level alone.
- benches/mode_change.tcl takes each window from a loading edge to the next write. The level is the output at the window's end, and the window has settled from the last time the output is more than 1 mV (1% of the step) away from it.

A second-order section with Q = 1 at 100 kHz decays with a time constant of 2Q/w0 = 3.2 us, so it needs about 15 us to come within 1%. The row mode_settle allows 20 us, which leaves room for the trimmed f0 spread. The row mode_levels checks that every write lands on the level of its mode within 5 mV.

## Results

`signoff sim signoff/cicbiquad.toml mode_change --corner C` with the drawn leaf schematics and the step hold below, 2026-12-25, one run at each corner:

| write | typ | ss_3v0_-40 | ff_3v6_105 |
|---|---|---|---|
| LP at 5 us, settle | 13.8 us | 16.6 us | 11.4 us |
| BP at 65 us, settle | 12.4 us | 14.8 us | 10.2 us |
| LP at 125 us, settle | 12.4 us | 14.9 us | 10.2 us |
| trim 8 to 4 at 185 us, settle | 0.50 us | 0.19 us | 2.4 us |
| trim 8 to 4, largest excursion | 5.6 mV | 4.0 mV | 8.1 mV |
| LP level above vmid | 99.67 mV | 99.69 mV | 99.67 mV |
| BP level above vmid | 0.04 mV | 0.04 mV | 0.07 mV |

The LP level sits 0.33 mV below the step because the 1 kohm source and the insel gate divide against R1 and Rc. The trim change is a short glitch from the switch gates' charge on the filtered trim rail, not a resettling of the filter, because the DC level of the low-pass does not depend on the code.

## Pin edges

With 0.2 ns or 1 ns edges on the pin bridges, ngspice stopped with "timestep too small" on the source's branch 1 ns after the loading edge of the BP write, at every setting of the integration method, truncation tolerance, least breakpoint spacing and d_cosim delay that was tried, and also with 1 pF on each pin. The same pins driven by a d_source, with no d_cosim, ran through with 1 ns edges. With 3 ns edges the run completes at all three corners. We keep 3 ns, which is within what a standard cell gives through the wiring to an analog macro, and the filter's response is slower than either by four orders of magnitude.

## Step hold

d_cosim runs Icarus forward when ngspice accepts a time point, and cannot take it back. In the first clean CI run (commit d5795e8) ngspice went back from 4.99 us to 4.97 us at typ and ss_3v0_-40, after Icarus had already taken the loading edge. The shim printed "time reversal" as an error, so both runs were void, although the waveforms were right. The same deck had run clean at all three corners before the leaf cells were redrawn, so the rejection depends on small changes in the analog step sequence. An idle PWL source in the deck now has corners every 4 ns for 24 ns either side of each cluster of CPU events, which keeps the analog step short there. With it, the three corners ran clean on the CI run's own decks and again through `signoff sim`, and the run time rose by about 5%. A global largest step of 10 ns also cured it, at four times the run time.
