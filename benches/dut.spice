* CELLS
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
.include harness.spice
