v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tune_pair  tuning pair steering the secondary current} -200 -340 0 0 0.3 0.3 {}
T {The gates are driven by the other tank, so the secondary current is in
quadrature with this tank and sets both the coupling and the frequency.
While acquire is high the pfet shunts are off and the series resistors
delay the gate drive by about 20 degrees, which makes the mode with Q
leading I unstable at full tuning current. With acquire low the shunts
leave only the intrinsic lag of a few degrees, which keeps the band wide.} -200 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 0 0 0 {name=M1 W=24 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -40 -30 0 1 {name=l1 lab=sp}
C {lab_pin.sym} -80 0 0 0 {name=l2 lab=gate_p}
C {lab_pin.sym} -40 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} -40 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=M2 W=24 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {24/0.15: switches 4 mA with the 0.7 V tank swing} -200 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 -30 0 1 {name=l11 lab=sn}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=gate_n}
C {lab_pin.sym} 260 30 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 260 0 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} -60 -160 0 0 {name=RP L=0.6 model=res_high_po_0p69 spiceprefix=X mult=1}
T {about 800 ohm: 20 degrees with the pair's gate capacitance at 2.4 GHz} -200 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 -190 0 0 {name=l21 lab=drive_p}
C {lab_pin.sym} -60 -130 0 0 {name=l22 lab=gate_p}
C {lab_pin.sym} -80 -160 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 240 -160 0 0 {name=RN L=0.6 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 240 -190 0 0 {name=l31 lab=drive_n}
C {lab_pin.sym} 240 -130 0 0 {name=l32 lab=gate_n}
C {lab_pin.sym} 220 -160 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 80 -160 0 0 {name=MSP W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {shunt 8/0.15: about 100 ohm with the gate at vss} 60 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 -190 0 1 {name=l41 lab=drive_p}
C {lab_pin.sym} 60 -160 0 0 {name=l42 lab=acquire}
C {lab_pin.sym} 100 -130 0 1 {name=l43 lab=gate_p}
C {lab_pin.sym} 100 -160 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 380 -160 0 0 {name=MSN W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 400 -190 0 1 {name=l51 lab=drive_n}
C {lab_pin.sym} 360 -160 0 0 {name=l52 lab=acquire}
C {lab_pin.sym} 400 -130 0 1 {name=l53 lab=gate_n}
C {lab_pin.sym} 400 -160 0 1 {name=l54 lab=vdd}
C {iopin.sym} -300 -120 0 1 {name=p1 lab=drive_p}
C {iopin.sym} -300 -100 0 1 {name=p2 lab=drive_n}
C {iopin.sym} -300 -80 0 1 {name=p3 lab=sp}
C {iopin.sym} -300 -60 0 1 {name=p4 lab=sn}
C {iopin.sym} -300 -40 0 1 {name=p5 lab=tail}
C {iopin.sym} -300 -20 0 1 {name=p6 lab=acquire}
C {iopin.sym} -300 0 0 1 {name=p7 lab=vdd}
C {iopin.sym} -300 20 0 1 {name=p8 lab=vss}
