v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tank_cap  differential MIM capacitor of one tank} -200 -200 0 0 0.3 0.3 {}
T {Two halves in anti-parallel, so that each tank node carries one met3
bottom plate. Each half 6.67 x 6.67 um, about 93 fF at tt, about 186 fF
differential in all, which puts code 0 at ff_hot and code 15 at ss_hot
equally far inside their limits.} -200 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=6.67 L=6.67 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=n}
T {top plate on p} 20 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C2 model=cap_mim_m3_1 W=6.67 L=6.67 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=n}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=p}
T {top plate on n} 220 -10 0 0 0.2 0.2 {}
C {capa.sym} 0 160 0 0 {name=C3 value=1.74f m=1}
C {lab_pin.sym} 0 130 0 0 {name=l5 lab=p}
C {lab_pin.sym} 0 190 0 0 {name=l6 lab=vss}
C {capa.sym} 200 160 0 0 {name=C5 value=1.74f m=1}
C {lab_pin.sym} 200 130 0 0 {name=l9 lab=n}
C {lab_pin.sym} 200 190 0 0 {name=l10 lab=vss}
T {bottom plates to substrate. Each plate is 6.95 x 6.95 um of met3 (0.14 um
enclosure of capm), 48.3 um2 at 12.37 aF/um2 and 27.8 um of edge at
40.99 aF/um, 1.74 fF on each node. The kit's MIM model leaves it out.} 240 120 0 0 0.2 0.2 {}
C {capa.sym} 0 320 0 0 {name=C4 value=0.90f m=1}
C {lab_pin.sym} 0 290 0 0 {name=l7 lab=p}
C {lab_pin.sym} 0 350 0 0 {name=l8 lab=vss}
C {capa.sym} 200 320 0 0 {name=C6 value=0.90f m=1}
C {lab_pin.sym} 200 290 0 0 {name=l11 lab=n}
C {lab_pin.sym} 200 350 0 0 {name=l12 lab=vss}
T {crossover straps, 10 um of 2 um met4 on each node at 8.42 aF/um2 and
36.68 aF/um of edge, 0.90 fF on each node} 240 290 0 0 0.2 0.2 {}
C {iopin.sym} -150 -120 0 1 {name=p1 lab=p}
C {iopin.sym} -150 -100 0 1 {name=p2 lab=n}
C {iopin.sym} -150 -80 0 1 {name=p3 lab=vss}
