* ==============================================================================
* mixer_load.spice  mixer-gate load on one buffer output
* ==============================================================================

* The channel bias is held inside by an ideal source, so the load needs only
* the output and vss. The source carries gate current only.

.subckt mixer_load gate vss
vchannel channel vss 0.9

* mixer switches, W = 5 um, L = 0.15 um
XM1 channel gate channel vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58
+ ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
XM2 channel gate channel vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58
+ ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1

* estimated wire to the mixer
cwire gate vss 20f
.ends mixer_load
