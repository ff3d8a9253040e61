modes of the whole filter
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
.include ../build/netlist/trimdrv.spice
.include ../spice/uvc.spice
.include ../spice/filter.spice
.include ../spice/cicbiquad.spice
.include trim_table.spice

.param vdd=3.3 vmid=1.65 vddl=1.2

* SUPPLIES
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vmid vmid 0 {vmid}

* SOURCE AND LOAD
Vsig sig 0 dc {vmid} ac 1
Rsig sig in 1k
Cload out 0 10p

* PINS
Vsel2 sel2 0 0
Vsel1 sel1 0 0
Vsel0 sel0 0 {vddl}
Vtrim3 trim3 0 {vddl*floor(code/8)}
Vtrim2 trim2 0 {vddl*(floor(code/4) - 2*floor(code/8))}
Vtrim1 trim1 0 {vddl*(floor(code/2) - 2*floor(code/4))}
Vtrim0 trim0 0 {vddl*(code - 2*floor(code/2))}

Xdut vdd 0 vddl vmid in out sel2 sel1 sel0 trim3 trim2 trim1 trim0 cicbiquad

.control
set num_threads=1
set filetype=ascii
save out
let logic = @vddl[dc]

alter @vsel2[dc] = 0*logic
alter @vsel1[dc] = 0*logic
alter @vsel0[dc] = 1*logic
ac dec 40 1k 100meg
write modes_lp.raw v(out)

alter @vsel2[dc] = 0*logic
alter @vsel1[dc] = 1*logic
alter @vsel0[dc] = 0*logic
ac dec 40 1k 100meg
write modes_hp.raw v(out)

alter @vsel2[dc] = 1*logic
alter @vsel1[dc] = 0*logic
alter @vsel0[dc] = 0*logic
ac dec 40 1k 100meg
write modes_bp.raw v(out)

alter @vsel2[dc] = 0*logic
alter @vsel1[dc] = 1*logic
alter @vsel0[dc] = 1*logic
ac dec 40 1k 100meg
write modes_notch.raw v(out)

alter @vsel2[dc] = 1*logic
alter @vsel1[dc] = 1*logic
alter @vsel0[dc] = 1*logic
ac dec 40 1k 100meg
write modes_ap.raw v(out)
.endc
.end
