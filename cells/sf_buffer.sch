v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sf_buffer  source followers into the mixer gates} -200 -300 0 0 0.3 0.3 {}
T {Two 200 uA units per follower (0.4 mA) slew the 30 fF mixer load at
2.5 GHz with margin. The sinks share the gate line ngate.} -200 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 -100 0 0 {name=MFP W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {follower 10/0.15: gain near 0.8 into the load, small tank loading} -200 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 -130 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -80 -100 0 0 {name=l2 lab=inp}
C {lab_pin.sym} -40 -70 0 1 {name=l3 lab=outp}
C {lab_pin.sym} -40 -100 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 -100 0 0 {name=MFN W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 -130 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 220 -100 0 0 {name=l12 lab=inn}
C {lab_pin.sym} 260 -70 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 260 -100 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -60 40 0 0 {name=MBP[1:0] W=16 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sink units, the common 16/0.5 device and 14.56 um resistor} -200 100 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 10 0 1 {name=l21 lab=outp}
C {lab_pin.sym} -80 40 0 0 {name=l22 lab=ngate}
C {lab_pin.sym} -40 70 0 1 {name=l23 lab=srcp[1:0]}
C {lab_pin.sym} -40 40 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} -40 160 0 0 {name=RBP[1:0] L=14.56 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} -40 130 0 1 {name=l25 lab=srcp[1:0]}
C {lab_pin.sym} -40 190 0 1 {name=l26 lab=vss}
C {lab_pin.sym} -60 160 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 40 0 0 {name=MBN[1:0] W=16 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 10 0 1 {name=l31 lab=outn}
C {lab_pin.sym} 220 40 0 0 {name=l32 lab=ngate}
C {lab_pin.sym} 260 70 0 1 {name=l33 lab=srcn[1:0]}
C {lab_pin.sym} 260 40 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 260 160 0 0 {name=RBN[1:0] L=14.56 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 260 130 0 1 {name=l35 lab=srcn[1:0]}
C {lab_pin.sym} 260 190 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 240 160 0 0 {name=l37 lab=vss}
T {Wire estimates, met1 0.5 um wide at 25.78 aF/um2 and 40.57 aF/um of
edge, 94 aF/um in all} 400 -300 0 0 0.2 0.2 {}
C {capa.sym} 420 -200 0 0 {name=CWIP value=1.4f m=1}
C {lab_pin.sym} 420 -230 0 0 {name=l41 lab=inp}
C {lab_pin.sym} 420 -170 0 0 {name=l42 lab=vss}
T {input to follower gate, 15 um} 440 -210 0 0 0.2 0.2 {}
C {capa.sym} 620 -200 0 0 {name=CWIN value=1.4f m=1}
C {lab_pin.sym} 620 -230 0 0 {name=l43 lab=inn}
C {lab_pin.sym} 620 -170 0 0 {name=l44 lab=vss}
T {input to follower gate, 15 um} 640 -210 0 0 0.2 0.2 {}
C {capa.sym} 420 -80 0 0 {name=CWOP value=2.35f m=1}
C {lab_pin.sym} 420 -110 0 0 {name=l45 lab=outp}
C {lab_pin.sym} 420 -50 0 0 {name=l46 lab=vss}
T {follower source to sink drains and pin, 25 um} 440 -90 0 0 0.2 0.2 {}
C {capa.sym} 620 -80 0 0 {name=CWON value=2.35f m=1}
C {lab_pin.sym} 620 -110 0 0 {name=l47 lab=outn}
C {lab_pin.sym} 620 -50 0 0 {name=l48 lab=vss}
T {follower source to sink drains and pin, 25 um} 640 -90 0 0 0.2 0.2 {}
C {capa.sym} 420 40 0 0 {name=CWSP[1:0] value=0.75f m=1}
C {lab_pin.sym} 420 10 0 0 {name=l49 lab=srcp[1:0]}
C {lab_pin.sym} 420 70 0 0 {name=l50 lab=vss}
T {sink source to resistor head, 8 um} 440 30 0 0 0.2 0.2 {}
C {capa.sym} 620 40 0 0 {name=CWSN[1:0] value=0.75f m=1}
C {lab_pin.sym} 620 10 0 0 {name=l51 lab=srcn[1:0]}
C {lab_pin.sym} 620 70 0 0 {name=l52 lab=vss}
T {sink source to resistor head, 8 um} 640 30 0 0 0.2 0.2 {}
C {capa.sym} 420 160 0 0 {name=CWG value=3.76f m=1}
C {lab_pin.sym} 420 130 0 0 {name=l53 lab=ngate}
C {lab_pin.sym} 420 190 0 0 {name=l54 lab=vss}
T {gate line across the four sinks, 40 um} 440 150 0 0 0.2 0.2 {}
C {iopin.sym} -300 -120 0 1 {name=p1 lab=inp}
C {iopin.sym} -300 -100 0 1 {name=p2 lab=inn}
C {iopin.sym} -300 -80 0 1 {name=p3 lab=outp}
C {iopin.sym} -300 -60 0 1 {name=p4 lab=outn}
C {iopin.sym} -300 -40 0 1 {name=p5 lab=ngate}
C {iopin.sym} -300 -20 0 1 {name=p6 lab=vdd}
C {iopin.sym} -300 0 0 1 {name=p7 lab=vss}
