whole filter under ctrl, mode LP to BP to LP and trim 8 to 4
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/netlist/bias.spice
.include ../build/netlist/uvc_follower.spice
.include ../build/netlist/uvc_cdiff.spice
.include ../build/netlist/zbuf.spice
.include ../build/netlist/zinv.spice
.include ../build/netlist/outbuf.spice
.include ../build/netlist/lshift.spice
.include ../build/netlist/insel.spice
.include ../build/netlist/rtrim.spice
.include ../build/netlist/rtrims.spice
.include ../build/netlist/trimdrv.spice
.include ../spice/trim.spice
.include ../spice/uvc.spice
.include ../spice/filter.spice
.include ../spice/cicbiquad.spice

.param vdd=3.3 vmid=1.65 vddl=1.2

* SUPPLIES
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vmid vmid 0 {vmid}

* SOURCE
* A DC step of 100 mV above vmid: low-pass passes it, band-pass blocks it.
Vsig sig vmid dc 0.1
Rsig sig in 1k

* CPU WRITES
Awrites [clk rst_n wr_en d7 d6 d5 d4 d3 d2 d1 d0] writes
.model writes d_source input_file="$ROOT/benches/mode_change.stim"

* CTRL
* Compiled by make rtl. Ports go in the module's order, inputs first.
Actrl [clk rst_n wr_en d7 d6 d5 d4 d3 d2 d1 d0] [r7 r6 r5 r4 r3 r2 r1 r0 s2 s1 s0 k3 k2 k1 k0] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl"]

* PIN DRIVERS
* Each ctrl output drives its pin as a standard cell would, through about 1 kohm with 3 ns edges, at vddl.
Apins [s2 s1 s0 k3 k2 k1 k0] [ps2 ps1 ps0 pk3 pk2 pk1 pk0] pins
.model pins dac_bridge out_low=0 out_high={vddl} t_rise=3n t_fall=3n
Rs2 ps2 sel2 1k
Rs1 ps1 sel1 1k
Rs0 ps0 sel0 1k
Rk3 pk3 trim3 1k
Rk2 pk2 trim2 1k
Rk1 pk1 trim1 1k
Rk0 pk0 trim0 1k

* STEP HOLD
* d_cosim can't take Icarus back in time, so a step that ngspice rejects after Icarus has run over a CPU event
* stops the run. The corners of this idle source hold the analog step to 4 ns for 24 ns either side of each event.
Vhold hold 0 PWL(
+ 76n 0 80n 1 84n 0 88n 1 92n 0 96n 1 100n 0 104n 1 108n 0 112n 1 116n 0 120n 1 124n 0
+ 976n 1 980n 0 984n 1 988n 0 992n 1 996n 0 1000n 1 1004n 0 1008n 1 1012n 0 1016n 1 1020n 0 1024n 1
+ 4966n 0 4970n 1 4974n 0 4978n 1 4982n 0 4986n 1 4990n 0 4994n 1 4998n 0 5002n 1 5006n 0 5010n 1 5014n 0
+ 64966n 1 64970n 0 64974n 1 64978n 0 64982n 1 64986n 0 64990n 1 64994n 0 64998n 1 65002n 0 65006n 1 65010n 0 65014n 1
+ 124966n 0 124970n 1 124974n 0 124978n 1 124982n 0 124986n 1 124990n 0 124994n 1 124998n 0 125002n 1 125006n 0 125010n 1 125014n 0
+ 184966n 1 184970n 0 184974n 1 184978n 0 184982n 1 184986n 0 184990n 1 184994n 0 184998n 1 185002n 0 185006n 1 185010n 0 185014n 1
+ )
Rhold hold 0 1k

* FILTER AND LOAD
Xdut vdd 0 vddl vmid in out sel2 sel1 sel0 trim3 trim2 trim1 trim0 cicbiquad
Cload out 0 10p

.options rshunt=1e12 method=gear reltol=1e-4 klu
.control
set num_threads=1
set filetype=ascii
save out vmid sel2 sel1 sel0 trim3 trim2
tran 0.1u 245u 0 0.1u
write mode_change.raw v(out) v(vmid) v(sel2) v(sel0) v(trim3) v(trim2)
.endc
.end
