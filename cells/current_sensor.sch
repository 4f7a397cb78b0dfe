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
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=in}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=d}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vo}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vg}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vbt}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vbs}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vr}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=off}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MS l=10u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=in}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vbs}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=vss}
T {sink, 1.25 units from vbs; W*L of 1000 um2 keeps its share of the
offset current near 65 nA at slow_cold, and W/L of 10 keeps Vdsat
under vref at fast_hot} 40 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M1 l=0.5u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 2 0 {name=l5 lab=d}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=vg}
C {devices/lab_pin.sym} 720 30 2 0 {name=l7 lab=in}
C {devices/lab_pin.sym} 720 0 2 0 {name=l8 lab=vss}
T {pass device in weak inversion for gm; short L keeps Cgs small, since
Cgs over gm1 is the p path's delay} 740 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MT l=4u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 2 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 lab=vbt}
C {devices/lab_pin.sym} 1420 30 2 0 {name=l11 lab=t}
C {devices/lab_pin.sym} 1420 0 2 0 {name=l12 lab=vdd}
T {tail, 0.75 units from vbt at a quarter of vbp's density, so it stays
saturated at 1.08 V} 1440 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPA l=4u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 2 0 {name=l13 lab=t}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l14 lab=in}
C {devices/lab_pin.sym} 2120 30 2 0 {name=l15 lab=vo}
C {devices/lab_pin.sym} 2120 0 2 0 {name=l16 lab=t}
T {senses the input; W*L of 160 um2 for 0.25 mV of pair sigma; bulk on
t in an n-well of its own, so vdd reaches neither vcg nor the input
through the well; W/L of 10 raises Vsg by what the body effect gave, so
t stays 30 mV above vo plus Vdsat at every corner} 2140 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPB l=4u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 2 0 {name=l17 lab=t}
C {devices/lab_pin.sym} -20 400 0 0 {name=l18 lab=vr}
C {devices/lab_pin.sym} 20 430 2 0 {name=l19 lab=dm}
C {devices/lab_pin.sym} 20 400 2 0 {name=l20 lab=t}
T {reference input on vcg, matches MPA} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=MNB l=6u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 370 2 0 {name=l21 lab=dm}
C {devices/lab_pin.sym} 680 400 0 0 {name=l22 lab=dm}
C {devices/lab_pin.sym} 720 430 2 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 720 400 2 0 {name=l24 lab=vss}
T {mirror load in moderate inversion, 0.43 mV referred to the input;
larger gates would bring its pole down onto the loop's crossover} 740 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MNA l=6u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 2 0 {name=l25 lab=vo}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l26 lab=dm}
C {devices/lab_pin.sym} 1420 430 2 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1420 400 2 0 {name=l28 lab=vss}
T {matches MNB} 1440 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 400 0 0 {name=RC w=2e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 370 3 0 {name=l29 lab=vo}
C {devices/lab_pin.sym} 2100 430 1 0 {name=l30 lab=vc}
T {5.2 kOhm: with CC, a zero at 4.2 ns against the pole of the bus's 2 pF
at p1; gives 48 degrees with 7.5 uA into p1 at fast_cold, where 4 kOhm
gave 45, while above 6 kOhm the gain margin falls under 8 dB} 2140 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CC model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 3 0 {name=l31 lab=vc}
C {devices/lab_pin.sym} 0 830 1 0 {name=l32 lab=vss}
T {0.8 pF, unity-gain frequency 18 to 32 MHz; a larger CC raises L_in and
with it the corner's spread} 40 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=MOFF l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 770 2 0 {name=l33 lab=vo}
C {devices/lab_pin.sym} 680 800 0 0 {name=l34 lab=off}
C {devices/lab_pin.sym} 720 830 2 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 720 800 2 0 {name=l36 lab=vss}
T {holds vo low while off, so M1 carries nothing} 740 630 0 0 0.2 0.2 {}
