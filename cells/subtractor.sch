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
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=yp}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=yn}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vcg}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vcp}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=z}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3p l=5u w=27.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=ap}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=yp}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=vss}
T {same device as the input shunt M2} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M8p l=1u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 2 0 {name=l5 lab=m}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=vcg}
C {devices/lab_pin.sym} 320 30 2 0 {name=l7 lab=ap}
C {devices/lab_pin.sym} 320 0 2 0 {name=l8 lab=vss}
T {same device as M1, holds M3p drain at the input level} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M4 l=1.25u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 30 2 0 {name=l9 lab=d4}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=m}
C {devices/lab_pin.sym} 620 -30 2 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 620 0 2 0 {name=l12 lab=vdd}
T {W/L 32 so that Vdsat stays under the Vsd that vcp leaves at the slow corners; L of 1.25 um keeps the delay, which follows Cox and not the filter's R C, short} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M5 l=1.25u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 30 2 0 {name=l13 lab=d5}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=m}
C {devices/lab_pin.sym} 920 -30 2 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 920 0 2 0 {name=l16 lab=vdd}
T {matches M4} 940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M3n l=5u w=27.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 2 0 {name=l17 lab=an}
C {devices/lab_pin.sym} -20 250 0 0 {name=l18 lab=yn}
C {devices/lab_pin.sym} 20 280 2 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 250 2 0 {name=l20 lab=vss}
T {same device as the input shunt M2} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=M8n l=1u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 220 2 0 {name=l21 lab=z}
C {devices/lab_pin.sym} 280 250 0 0 {name=l22 lab=vcg}
C {devices/lab_pin.sym} 320 280 2 0 {name=l23 lab=an}
C {devices/lab_pin.sym} 320 250 2 0 {name=l24 lab=vss}
T {same device as M1, holds M3n drain at the input level} 340 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 250 0 0 {name=C_wire_m m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 220 0 0 {name=l25 lab=m}
C {devices/lab_pin.sym} 600 280 0 0 {name=l26 lab=vss}
C {devices/capa.sym} 900 250 0 0 {name=C_wire_z m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 220 0 0 {name=l27 lab=z}
C {devices/lab_pin.sym} 900 280 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4c l=0.5u w=25u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l40 lab=d4}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l41 lab=m}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l42 lab=vcp}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l43 lab=vdd}
T {cascode holds M4 at M5's Vsd, so z sees a high impedance and the pair has no Vds offset
bulk on vdd: the body effect lifts d4 and d5, which keeps M5c saturated at the z crest at slow_hot} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M5c l=0.5u w=25u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 2 0 {name=l44 lab=d5}
C {devices/lab_pin.sym} 1520 30 2 0 {name=l45 lab=z}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l46 lab=vcp}
C {devices/lab_pin.sym} 1520 0 2 0 {name=l47 lab=vdd}
T {matches M4c} 1540 -60 0 0 0.2 0.2 {}
