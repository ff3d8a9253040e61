.subckt trimdrv vdd vddl vss trim3 trim2 trim1 trim0 t3 t2 t1 t0 tb3 tb2 tb1 tb0
* LEVEL SHIFTERS
XLS3 vdd vddl vss trim3 t3 tb3 lshift ; bit 3
XLS2 vdd vddl vss trim2 t2 tb2 lshift ; bit 2
XLS1 vdd vddl vss trim1 t1 tb1 lshift ; bit 1
XLS0 vdd vddl vss trim0 t0 tb0 lshift ; bit 0
.ends
