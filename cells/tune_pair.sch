v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tune_pair  tuning pair steering the secondary current} -200 -420 0 0 0.3 0.3 {}
T {The gates are driven by the other tank, so the secondary current is in
quadrature with this tank and sets both the coupling and the frequency.
The series resistors and the pair's gate capacitance give a running lag
of about 6 to 7 degrees on the drawn cell. While acquire is high the nfet
bridges the lag capacitors' lower plates, a virtual ground for the
differential drive, which raises the lag to about 12 degrees and makes
the mode with Q leading I unstable at full tuning current. The gates swing
above vdd, so the switch sits on the lower plates, which stay within the
supply.} -200 -380 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/res_high_po_5p73.sym} -60 -160 0 0 {name=RP L=1.4 model=res_high_po_5p73 spiceprefix=X mult=1}
T {5.73 x 1.4 um, about 150 ohm: with the pair's gate and
the drawn wiring, about 6 to 7 degrees at 2.5 GHz while
running, which keeps the top of the band at the slow
corners; the lag in acquisition comes from the bridged
capacitors} -200 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 -190 0 0 {name=l21 lab=drive_p}
C {lab_pin.sym} -60 -130 0 0 {name=l22 lab=gate_p}
C {lab_pin.sym} -80 -160 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 240 -160 0 0 {name=RN L=1.4 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 240 -190 0 0 {name=l31 lab=drive_n}
C {lab_pin.sym} 240 -130 0 0 {name=l32 lab=gate_n}
C {lab_pin.sym} 220 -160 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -160 0 0 {name=CP model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
T {6 x 6 um, about 76 fF: bridged in acquisition,
raises the lag to about 12 degrees} 540 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -190 0 0 {name=l41 lab=gate_p}
C {lab_pin.sym} 500 -130 0 0 {name=l42 lab=lag_p}
C {sky130_fd_pr/nfet_01v8.sym} 480 -40 0 0 {name=MS W=12 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {switch 12/0.15 across the lower plates: about
400 ohm on with its channel at the tail level,
a quarter of the two capacitors in series} 540 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -70 0 1 {name=l43 lab=lag_p}
C {lab_pin.sym} 460 -40 0 0 {name=l44 lab=acquire}
C {lab_pin.sym} 500 -10 0 1 {name=l45 lab=lag_n}
C {lab_pin.sym} 500 -40 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 380 -100 0 0 {name=RBP L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
T {0.35 x 20 um, about 21 kohm: holds the lower plates
at the tail level in both states, so they swing within
the supply and the switch never forward-biases a junction} 540 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -130 0 0 {name=l47 lab=lag_p}
C {lab_pin.sym} 380 -70 0 0 {name=l48 lab=tail}
C {lab_pin.sym} 360 -100 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -160 0 0 {name=CN model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -190 0 0 {name=l51 lab=gate_n}
C {lab_pin.sym} 900 -130 0 0 {name=l52 lab=lag_n}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 -100 0 0 {name=RBN L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 780 -130 0 0 {name=l57 lab=lag_n}
C {lab_pin.sym} 780 -70 0 0 {name=l58 lab=tail}
C {lab_pin.sym} 760 -100 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 500 140 0 0 {name=RT[4:0] L=6.0 model=res_high_po_5p73 spiceprefix=X mult=1}
T {five 5.73 x 6.0 um in parallel, about 80 ohm: damps the
secondary's common mode, which the pair would otherwise
sustain near 6.1 GHz at low passives on the 12 nH secondary;
drops about 0.33 V at code 15} 540 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 110 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 500 170 0 0 {name=l62 lab=tap}
C {lab_pin.sym} 480 140 0 0 {name=l63 lab=vss}
C {iopin.sym} -300 -120 0 1 {name=p1 lab=drive_p}
C {iopin.sym} -300 -100 0 1 {name=p2 lab=drive_n}
C {iopin.sym} -300 -80 0 1 {name=p3 lab=sp}
C {iopin.sym} -300 -60 0 1 {name=p4 lab=sn}
C {iopin.sym} -300 -40 0 1 {name=p5 lab=tap}
C {iopin.sym} -300 -20 0 1 {name=p6 lab=tail}
C {iopin.sym} -300 0 0 1 {name=p7 lab=acquire}
C {iopin.sym} -300 20 0 1 {name=p8 lab=vdd}
C {iopin.sym} -300 40 0 1 {name=p9 lab=vss}
