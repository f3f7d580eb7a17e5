v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tank_cap  differential MIM capacitor of one tank} -200 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
T {11 x 11 um, about 250 fF: about half of the 490 fF tank at tt, so the
MIM corner spread alone moves the band by about 3 %} 40 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=n}
C {iopin.sym} -150 -120 0 1 {name=p1 lab=p}
C {iopin.sym} -150 -100 0 1 {name=p2 lab=n}
