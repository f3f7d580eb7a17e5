v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail_mirror  core tail currents of the I and Q pairs} -200 -340 0 0 0.3 0.3 {}
T {Six 200 uA units per tank give 1.2 mA. The units are the device of
the bias master and of the DAC, on the one gate line ngate, so the
noise of the reference and of the mirrors is common to the core and
tuning currents and cancels in their ratio. Each unit is its own
instance, and the I and Q groups are drawn common centroid.} -200 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 0 0 0 {name=MI[5:0] W=16 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {unit 16/0.5: 200 uA at about 0.15 V overdrive} -200 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} -40 80 0 0 {name=RI[5:0] L=14.56 model=res_high_po_2p85 spiceprefix=X mult=1}
T {degeneration, 14.56 um: about 1.8 kohm and 0.36 V at 200 uA, twice the 6.66 um first drawn, which halves the units' flicker share of r; 2.85 um wide so the heads match} -10 70 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 -30 0 1 {name=l1 lab=sumi}
C {lab_pin.sym} -80 0 0 0 {name=l2 lab=ngate}
C {lab_pin.sym} -40 30 0 1 {name=l3 lab=srci[5:0]}
C {lab_pin.sym} -40 0 0 1 {name=l4 lab=vss}
C {lab_pin.sym} -40 50 0 1 {name=l5 lab=srci[5:0]}
C {lab_pin.sym} -40 110 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -60 80 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=MQ[5:0] W=16 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po_2p85.sym} 260 80 0 0 {name=RQ[5:0] L=14.56 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 260 -30 0 1 {name=l11 lab=sumq}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=ngate}
C {lab_pin.sym} 260 30 0 1 {name=l13 lab=srcq[5:0]}
C {lab_pin.sym} 260 0 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 260 50 0 1 {name=l15 lab=srcq[5:0]}
C {lab_pin.sym} 260 110 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 240 80 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -60 -160 0 0 {name=MSI W=20 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {enable switch 20/0.15: about 30 mV at 1.2 mA} -200 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 -190 0 1 {name=l21 lab=taili}
C {lab_pin.sym} -80 -160 0 0 {name=l22 lab=core_en}
C {lab_pin.sym} -40 -130 0 1 {name=l23 lab=sumi}
C {lab_pin.sym} -40 -160 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 -160 0 0 {name=MSQ W=20 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 -190 0 1 {name=l31 lab=tailq}
C {lab_pin.sym} 220 -160 0 0 {name=l32 lab=core_en}
C {lab_pin.sym} 260 -130 0 1 {name=l33 lab=sumq}
C {lab_pin.sym} 260 -160 0 1 {name=l34 lab=vss}
C {iopin.sym} -300 -120 0 1 {name=p1 lab=ngate}
C {iopin.sym} -300 -100 0 1 {name=p2 lab=core_en}
C {iopin.sym} -300 -80 0 1 {name=p3 lab=taili}
C {iopin.sym} -300 -60 0 1 {name=p4 lab=tailq}
C {iopin.sym} -300 -40 0 1 {name=p5 lab=vss}
