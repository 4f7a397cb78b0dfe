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
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=m}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vcp}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=z}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M4 l=1.25u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=g}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=d4}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=vdd}
T {diode side; W/L of 19 puts Vsg4 where M4c stays saturated at fast_hot
and M1n at slow_hot; L stays 1.25 um because the mirror's time
constant grows as L squared, and at 2.5 um its spread over the corners
moved D by 2.4%} 40 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M5 l=1.25u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 2 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=m}
C {devices/lab_pin.sym} 720 30 2 0 {name=l7 lab=d5}
C {devices/lab_pin.sym} 720 0 2 0 {name=l8 lab=vdd}
T {matches M4, gate on m directly} 740 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RG w=2e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 -30 3 0 {name=l9 lab=m}
C {devices/lab_pin.sym} 1400 30 1 0 {name=l10 lab=g}
T {9.7 kOhm: M4's gate behind RG puts a zero on the mirror's pole, with
RG times gm4 held by the bias law; sized for a slight lead, -0.2 ns at
tt} 1440 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M4c l=0.5u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 2 0 {name=l11 lab=d4}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l12 lab=vcp}
C {devices/lab_pin.sym} 2120 30 2 0 {name=l13 lab=m}
C {devices/lab_pin.sym} 2120 0 2 0 {name=l14 lab=vdd}
T {wide for a low Vdsat, which leaves z room under M5c at slow_hot;
holds M4 at M5's Vsd} 2140 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M5c l=0.5u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 2 0 {name=l15 lab=d5}
C {devices/lab_pin.sym} -20 400 0 0 {name=l16 lab=vcp}
C {devices/lab_pin.sym} 20 430 2 0 {name=l17 lab=z}
C {devices/lab_pin.sym} 20 400 2 0 {name=l18 lab=vdd}
T {matches M4c} 40 230 0 0 0.2 0.2 {}
