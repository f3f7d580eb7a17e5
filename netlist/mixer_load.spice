* ==============================================================================
* mixer_load.spice  mixer-gate load on one buffer output
* ==============================================================================

* The switch channels sit one threshold below the output's DC level, as a
* passive mixer driven by this LO would be biased, so the switches conduct over
* the upper part of each LO period. The level is set by ideal elements inside
* the load, which is a bench load and not part of the macro, so the load needs
* only the output and vss. They draw nothing from the output.

.subckt mixer_load gate vss

* output level, low-passed over 5 ns
gsense vss level gate vss 1m
rlevel level vss 1k
clevel level vss 5p

* one kit threshold below it, from a diode-connected switch at 1 uA
elevel top vss level vss 1
XMD top top threshold vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58
+ ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
ithreshold threshold vss 1u

* Clamped at vss so that the channels never forward-bias their junctions
* while the buffer is off
bchannel channel vss v = max(v(threshold, vss), 0)

* mixer switches, W = 5 um, L = 0.15 um
XM1 channel gate channel vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58
+ ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
XM2 channel gate channel vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58
+ ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1

* estimated wire to the mixer
cwire gate vss 20f
.ends mixer_load
