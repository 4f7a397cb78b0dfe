v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {i_b source, 1.25 bias units: the signal current is a smaller share of i_b, for thd} 90 -260 0 0 0.2 0.2 {}
T {w*l of 100 um2 sets its offset against the vcg replica
w/l of 100 keeps vdsat near 0.12 V, because y - vref is only 0.1 to 0.2 V} 90 -20 0 0 0.2 0.2 {}
T {w*l of 138 um2 for matching to its copies
w/l of 5.5 at 1.25 units keeps vdsat under vref at slow_hot with i_b + 9.4 uA
and vgs high enough to keep M1 near saturation} 90 220 0 0 0.2 0.2 {}
T {holds y at vss while off is high
long l for low leakage into y} 790 -260 0 0 0.2 0.2 {}
T {2.5 pF, more than the gate capacitance on y,
so that c_y/gm2 tracks the filter r*c} 730 -20 0 0 0.2 0.2 {}
N 20 -270 20 -300 {lab=vdd}
N 20 -210 20 -180 {lab=y}
N -20 -240 -60 -240 {lab=vbp}
N 20 -240 60 -240 {lab=vdd}
N 20 -30 20 -60 {lab=y}
N 20 30 20 60 {lab=in}
N -20 0 -60 0 {lab=vcg}
N 20 0 60 0 {lab=vss}
N 20 210 20 180 {lab=in}
N 20 270 20 300 {lab=vss}
N -20 240 -60 240 {lab=g}
N 20 240 60 240 {lab=vss}
N 720 -270 720 -300 {lab=y}
N 720 -210 720 -180 {lab=vss}
N 680 -240 640 -240 {lab=off}
N 720 -240 760 -240 {lab=vss}
N 700 -30 700 -60 {lab=y}
N 700 30 700 60 {lab=vss}
N 700 210 700 180 {lab=y}
N 700 270 700 300 {lab=vss}
N 900 210 900 180 {lab=in}
N 900 270 900 300 {lab=vss}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -220 0 0 {name=p3 lab=in}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=y}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=g}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=vcg}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=vbp}
C {devices/iopin.sym} -400 -20 0 0 {name=p8 lab=off}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MB l=4u w=25u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -300 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -180 2 0 {name=l2 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} -60 -240 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 60 -240 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -60 2 0 {name=l5 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 20 60 2 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -60 0 0 0 {name=l7 sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 60 0 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M2 l=5u w=27.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 180 2 0 {name=l9 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 300 2 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -60 240 0 0 {name=l11 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 60 240 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -240 0 0 {name=MOFF l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -300 2 0 {name=l13 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 720 -180 2 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -240 0 0 {name=l15 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 760 -240 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CY model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -60 2 0 {name=l17 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 700 60 2 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/capa.sym} 700 240 0 0 {name=C_wire_y m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 700 180 2 0 {name=l19 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 700 300 2 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/capa.sym} 900 240 0 0 {name=C_wire_in m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 180 2 0 {name=l21 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 900 300 2 0 {name=l22 sig_type=std_logic lab=vss}
