v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=z}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=w}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=f}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=g}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vbp}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=off}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M6 l=1u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=x}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=z}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=w}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=w}
T {sets z at w + Vgs6, which must clear M1 of the p sensor at fast_hot and M5c at slow_hot; 84 uA at tt in weak inversion, so gm6 stays high while Vgs6 rises; body on w in an isolated p-well, so alpha is near 1} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M7 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 2 0 {name=l5 lab=w}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=g}
C {devices/lab_pin.sym} 320 30 2 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 2 0 {name=l8 lab=vss}
T {wide for a low Vdsat at the w trough and a low Vgs, which keeps f well under x for MCG} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M9 l=2u w=280u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 30 2 0 {name=l9 lab=x}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=vp}
C {devices/lab_pin.sym} 620 -30 2 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 620 0 2 0 {name=l12 lab=vdd}
T {I_A into x, 28 times MP at a low current density, so its Vdsat leaves room above x} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 30 2 0 {name=l13 lab=vp}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=vp}
C {devices/lab_pin.sym} 920 -30 2 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 920 0 2 0 {name=l16 lab=vdd}
T {diode of the local mirror} 940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MR l=2u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l17 lab=vp}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=bn}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l20 lab=vss}
T {1.4 times MD, the mirror's reference} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MB l=4u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 330 2 0 {name=l21 lab=bn}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 20 270 2 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 20 300 2 0 {name=l24 lab=vdd}
T {the cell's only tie to the bias law, a small copy of vbp} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MD l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 270 2 0 {name=l25 lab=bn}
C {devices/lab_pin.sym} 280 300 0 0 {name=l26 lab=bn}
C {devices/lab_pin.sym} 320 330 2 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 320 300 2 0 {name=l28 lab=vss}
T {diode for bn, wide so that MS and MR keep a low Vdsat} 340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MCG l=0.5u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 330 2 0 {name=l29 lab=f}
C {devices/lab_pin.sym} 580 300 0 0 {name=l30 lab=w}
C {devices/lab_pin.sym} 620 270 2 0 {name=l31 lab=x}
C {devices/lab_pin.sym} 620 300 2 0 {name=l32 lab=x}
T {common gate on w, so x follows w and M6's Vds stays constant; its own n-well on x; the width splits the room between M9 above x and MCG under it} 640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MS l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 270 2 0 {name=l33 lab=f}
C {devices/lab_pin.sym} 880 300 0 0 {name=l34 lab=bn}
C {devices/lab_pin.sym} 920 330 2 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 920 300 2 0 {name=l36 lab=vss}
T {sink I_b at f, which sets MCG's current and so x above w} 940 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 2 0 {name=l37 lab=f}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 lab=off}
C {devices/lab_pin.sym} 1220 330 2 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1220 300 2 0 {name=l40 lab=vss}
T {holds f low while off} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M11 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 2 0 {name=l41 lab=bn}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l42 lab=off}
C {devices/lab_pin.sym} 1520 330 2 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1520 300 2 0 {name=l44 lab=vss}
T {holds bn low while off, so vp rises and M9 turns off} 1540 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 650 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 620 0 0 {name=l45 lab=f}
C {devices/lab_pin.sym} 0 680 0 0 {name=l46 lab=vss}
T {dominant pole of the loop} 40 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 650 0 0 {name=CX model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 620 0 0 {name=l47 lab=x}
C {devices/lab_pin.sym} 300 680 0 0 {name=l48 lab=f}
T {carries the sampling kick from x straight to M7's gate; without it x collapses at the kick} 340 590 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 0 900 0 0 {name=D1 model=isolbox l=30u w=12u spiceprefix=X}
C {devices/lab_pin.sym} 0 840 0 0 {name=l55 lab=w}
C {devices/lab_pin.sym} 0 900 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 0 960 0 0 {name=l57 lab=vss}
T {isolated p-well around M6, its deep n-well on vdd} 40 870 0 0 0.2 0.2 {}
