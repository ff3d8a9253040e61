.subckt cicbiquad vdd vss vddl vmid in out sel2 sel1 sel0 trim3 trim2 trim1 trim0
* BIAS
Xbias vdd vss ibfp ibfm ibcd ibzb ibzi ibob bias

* FILTER
Xf vdd vddl vss vmid in w sel2 sel1 sel0 trim3 trim2 trim1 trim0 ibfp ibfm ibcd ibzb ibzi filter

* OUTPUT
Xob vdd vss w out ibob outbuf
.ends
