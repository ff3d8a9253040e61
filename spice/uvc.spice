.subckt uvc vdd vss vmid w yp ym x zp zn ibfp ibfm ibcd ibzb ibzi
* FOLLOWERS
Xfp vdd vss w yp gpp gnp ibfp uvc_follower
Xfm vdd vss w ym gpm gnm ibfm uvc_follower

* CURRENT DIFFERENCE
Xcd vdd vss gpp gnp gpm gnm yp ym x ibcd uvc_cdiff

* Z BUFFERS
Xzb vdd vss x zp fbz ibzb zbuf
Xzi vdd vss zp zn vmid sumi fbi ibzi zinv

* FEEDBACK GATE STOPPERS
* The z buffers close their loops here, outside the cells, so their benches can break them by name.
Xrzb zp fbz vss rppd w=0.5u l=1u b=0
Xrzi sumi fbi vss rppd w=0.5u l=1u b=0
.ends
