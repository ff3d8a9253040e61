.subckt uvc vdd vss vmid w yp ym x zp zn ibfp ibfm ibcd ibzb ibzi
* FOLLOWERS
Xfp vdd vss w yp gpp gnp ibfp uvc_follower
Xfm vdd vss w ym gpm gnm ibfm uvc_follower

* CURRENT DIFFERENCE
Xcd vdd vss gpp gnp gpm gnm yp ym x ibcd uvc_cdiff

* Z BUFFERS
Xzb vdd vss x zp ibzb zbuf
Xzi vdd vss zp zn vmid ibzi zinv
.ends
