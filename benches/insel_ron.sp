insel on-resistance of both gates
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/netlist/lshift.spice
.include ../build/netlist/insel.spice
.param vdd=3.3
.param vmid=1.65
.param vddl=1.2

* SUPPLIES
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vmid vmid 0 {vmid}
Vsig sig vmid 0
Von selon 0 {vddl}

* SELECTED: in to v
XSEL vdd vddl 0 selon sig vmid vsel insel
Isel vsel 0 10u

* DESELECTED: vmid pin to v
XDES vdd vddl 0 0 vmid sig vdes insel
Ides vdes 0 10u

.control
set num_threads=1
save v(sig) v(vsel) v(vdes)
dc Vsig -0.5 0.5 0.05
let ron_sel = (v(sig) - v(vsel))/10u
let ron_des = (v(sig) - v(vdes))/10u
let ron_sel_lo_ohm = ron_sel[0]
let ron_sel_mid_ohm = ron_sel[10]
let ron_sel_hi_ohm = ron_sel[20]
let ron_des_lo_ohm = ron_des[0]
let ron_des_mid_ohm = ron_des[10]
let ron_des_hi_ohm = ron_des[20]
let ron_max_ohm = max(vecmax(ron_sel), vecmax(ron_des))
echo "ron_sel_lo_ohm = $&ron_sel_lo_ohm"
echo "ron_sel_mid_ohm = $&ron_sel_mid_ohm"
echo "ron_sel_hi_ohm = $&ron_sel_hi_ohm"
echo "ron_des_lo_ohm = $&ron_des_lo_ohm"
echo "ron_des_mid_ohm = $&ron_des_mid_ohm"
echo "ron_des_hi_ohm = $&ron_des_hi_ohm"
echo "ron_max_ohm = $&ron_max_ohm"
.endc
.end
