v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm_pair  cross-coupled negative-gm pair of one tank} -160 -260 0 0 0.3 0.3 {}
T {W = 28 um in four fingers: small-signal gm of each device is at least
3 x 2/Rd at start-up with 0.6 mA even at ff_hot, the corner of least gm,
and its gate capacitance is a planned part of the tank. L = 0.15 um keeps
fT high at 2.4 GHz.} -160 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 0 0 0 {name=M1 W=28 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 140 0 0 1 {name=M2 W=28 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -40 -30 0 1 {name=l1 lab=p}
C {lab_pin.sym} -80 0 0 0 {name=l2 lab=n}
C {lab_pin.sym} -40 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} -40 0 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 120 -30 0 0 {name=l5 lab=n}
C {lab_pin.sym} 160 0 0 1 {name=l6 lab=p}
C {lab_pin.sym} 120 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 120 0 0 0 {name=l8 lab=vss}
C {iopin.sym} -200 -120 0 1 {name=p1 lab=p}
C {iopin.sym} -200 -100 0 1 {name=p2 lab=n}
C {iopin.sym} -200 -80 0 1 {name=p3 lab=tail}
C {iopin.sym} -200 -60 0 1 {name=p4 lab=vss}
