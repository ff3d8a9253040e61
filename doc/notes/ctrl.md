# ctrl register bank

ctrl holds the filter's mode and trim code for the CPU. It is one 8-bit register, CTRL, written on a single-cycle strobe and read back at any time. Mode and trim load on the same clock edge, so the select and trim pins never pass through a mix of old and new bits. Every pin is a flip-flop output. There is no decode after the registers, so nothing can glitch on the way to the level shifters in insel and trimdrv. The block runs at 1.2 V on the kit's sg13g2 standard cells and is a single module (rtl/ctrl.sv) with plain ports.

## Ports

| port | direction | width | function |
|---|---|---|---|
| clk | input | 1 | bus clock, 50 MHz |
| rst_n | input | 1 | reset, asserted low asynchronously, released by the SoC's reset synchroniser |
| wr_en | input | 1 | write strobe, one clock |
| wdata | input | 8 | write data, the layout of CTRL |
| rdata | output | 8 | CTRL read back |
| sel | output | 3 | filter select pins, bit 2 V1, bit 1 V2, bit 0 V3 |
| trim | output | 4 | f0 trim pins |

## Register

| bits | field | access | reset | function |
|---|---|---|---|---|
| 2:0 | MODE | read, write | 000 | drives sel: LP 001, HP 010, BP 100, notch 011, AP 111, idle 000 |
| 3 | ERR | read only | 0 | set by a rejected write, cleared by the next accepted write or reset |
| 7:4 | TRIM | read, write | 1000 | drives trim, code 8 nominal |

A write whose MODE is 101 or 110 is rejected. It changes neither MODE nor TRIM and sets ERR. Writing ERR has no effect. Reset gives mode 000, which returns every filter input to vmid, and trim code 8.

The library has no flip-flop with an asynchronous set, so synthesis keeps TRIM bit 3 inverted in a reset flip-flop (sg13g2_dfrbpq_1) and drives the pin through one inverter. An inverter on a single register cannot glitch, so the pin rule still holds. In the routed block every pin is a flip-flop, that inverter for trim[3], and the flow's output buffer.

## Clock and constraints

The SDC (flow/ctrl.sdc) models a microcontroller bus:

- clk at 20 ns, with 0.2 ns setup and 0.05 ns hold uncertainty;
- wr_en, wdata and rst_n arrive 0.5 ns to 10 ns after the edge, driven by sg13g2_buf_4;
- rdata, sel and trim have an output delay of 8 ns (max) and 0 ns (min), with 10 fF loads;
- a 5% derate, early 0.95 and late 1.05.

rst_n is timed like the bus inputs, because its release comes from a synchroniser on the same clock, so recovery and removal are checked. sel and trim only need to settle within a cycle, since the filter's response is far slower than the bus.

## Verification

The testbench (benches/ctrl_tb.sv) compares the outputs with a reference model after every edge and counts failures. It also checks:

- the reset values before any clock and with the clock running;
- every legal mode at every trim code, written and read back, with ERR written as 1;
- each of the seven pins moving on the strobe edge, in writes that flip all of them;
- rejected writes of 101 and 110, ERR held over idle cycles, and ERR cleared by a write and by reset;
- eight back-to-back strobes, two of them rejected;
- reset asserted mid-cycle, a write during reset, and a write on the first edge after release;
- 2000 cycles of random traffic with a fixed seed.

A monitor fails any change of a pin or of ERR that is not on an edge that saw the strobe, or at reset. When model/cicbiquad_model.sv is in the tree, the bench also drives the filter model from ctrl's pins. It then checks that mode 000 holds vout at vmid with a 0.2 V input step, that LP passes the step and BP returns to vmid within 1 mV, and that a trim write moves only f0. The LP step at codes 0, 8 and 15 must reach half its height later as the code rises, settle to the same level, and overshoot by the same amount within 0.5% of the step. Without the model file the bench says so on stderr and runs the register checks alone.

The reset test (benches/ctrl_reset_tb.sv) holds every input at X except rst_n, then starts the clock with wr_en and wdata at 0 and releases reset after an edge. It counts the output bits that are ever X or Z.

benches/logic.sh runs both benches on the RTL and on a cell netlist mapped by Yosys onto the kit's typical Liberty. The cells are modelled by their Liberty functions, because Icarus cannot read the specify blocks of the kit's own cell models. The `logic` bench reports the sum of both runs. The planted fault tests/faults/trim_late.patch loads TRIM one clock after MODE, and the logic_bench row catches it.

| figure | result | limit |
|---|---|---|
| logic.failures | 0 of 4732 checks (RTL and cells) | at most 0 |
| logic.reset_unknown | 0 | at most 0 |
| trim_late fault | 2038 failures | must fail logic_bench |

These come from `signoff sim signoff/cicbiquad.toml logic`, without the filter model, in about 1 s. The fault was checked by `signoff run signoff/cicbiquad.toml --only faults -j 2`, whose trim_late run failed logic_bench as it must. That run was stopped before its clean baseline of the whole specification had finished.

The model is not yet in the project, so the model checks were run by benches/logic.sh in a scratch copy of the tree with a draft of model/cicbiquad_model.sv at its default parameters. All 22754 checks passed in 3 s, and trim_late gave 2044 failures there. The low-pass step reached half its height after 1256 ns, 2056 ns and 2756 ns at codes 0, 8 and 15, and overshot by 15.9% at all three.

## Flow

flow/run.sh takes ctrl through the kit's stock OpenROAD flow on the ihp-sg13g2 platform, in build/flow, on 2 cores. It uses the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, 0.1 ns of hold margin and OR_SEED 7. The clock tree has at most 8 sinks a cluster and a buffer every 100 um, because Liberty allows a fanout of 8 on the clock too. Tracks are on the cells' grid, 0.48 um in x and 0.42 um in y on Metal1 to Metal5, the global router's layer adjustment is 0.3, and the rows are filled with fill cells only. Decap cells are left out because they break rule M1.b. The Verilog frontend of Yosys reads the SystemVerilog as it is, so slang is not used.

After routing, flow/report.tcl loads one corner a session with the final SPEF, propagated clocks and set_timing_derate -early 0.95 -late 1.05. It reports the worst setup and hold slack, recovery and removal included. It counts the detailed router's violations with check_drc on the final database and the antenna violations with check_antennas.

| figure | slow | fast | row |
|---|---|---|---|
| setup slack | 8.866 ns | 9.413 ns | flow_setup, at least 0 |
| hold slack | 0.398 ns | 0.139 ns | flow_hold, at least 0 |
| routing violations | 0 | | flow_violations, at most 0 |
| antenna violations | 0 | | (counted with routing) |

The routed block has 61 cells (8 flip-flops, 26 logic cells, 3 clock buffers and 24 port buffers) in 882 um² of a 100 um core. The figures come from `signoff sim signoff/cicbiquad.toml flow`, and `sh flow/run.sh` gives the same values. A whole run takes about 40 s.

## Traps

- The platform reads the clock period for abc from a line `set clk_period` or `-period NUMBER` in the SDC. With the period in a variable of another name, synthesis ran with a period of 0. The SDC now names it clk_period.
- Icarus stops on the kit's cell models ("ifnone with an edge-sensitive path is not supported"). The cell-level runs use Yosys's netlist with the Liberty functions flattened in.
- The stock grid's TopMetal straps stop with PDN-0185 on a 50 um core, so the core stays at 100 um.
- extract_parasitics writes its totals file into the working folder, so run.sh starts the flow from inside build/flow.
- A comparison of a real against a tolerance passes on a NaN when it is written as "fail if above". The model checks are written to pass only on a number.
