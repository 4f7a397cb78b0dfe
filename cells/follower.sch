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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M6 l=1u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=f}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=z}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=w}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=w}
T {weak inversion for the least Vdsat, so f clears the w crest at fast_cold; body on w in an isolated p-well, so alpha is near 1 and moves little over corners} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 2 0 {name=l5 lab=w}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=g}
C {devices/lab_pin.sym} 320 30 2 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 2 0 {name=l8 lab=vss}
T {minimum L for high Vth, sets f above w crest plus Vdsat6} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M9 l=4u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 30 2 0 {name=l9 lab=f}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 620 -30 2 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 620 0 2 0 {name=l12 lab=vdd}
T {I_F, 1.5 bias units} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 2 0 {name=l13 lab=f}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=off}
C {devices/lab_pin.sym} 920 30 2 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 920 0 2 0 {name=l16 lab=vss}
T {holds f low while off} 940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 250 0 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 220 0 0 {name=l17 lab=f}
C {devices/lab_pin.sym} 0 280 0 0 {name=l18 lab=vss}
T {loop compensation} 40 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 250 0 0 {name=C_wire_f m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 220 0 0 {name=l19 lab=f}
C {devices/lab_pin.sym} 300 280 0 0 {name=l20 lab=vss}
C {devices/capa.sym} 600 250 0 0 {name=C_wire_w m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 220 0 0 {name=l21 lab=w}
C {devices/lab_pin.sym} 600 280 0 0 {name=l22 lab=vss}
C {sg13g2_pr/isolbox.sym} 0 500 0 0 {name=D1 model=isolbox l=30u w=12u spiceprefix=X}
C {devices/lab_pin.sym} 0 440 0 0 {name=l60 lab=w}
C {devices/lab_pin.sym} 0 500 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 0 560 0 0 {name=l62 lab=vss}
T {isolated p-well around M6, its deep n-well on vdd} 40 470 0 0 0.2 0.2 {}
