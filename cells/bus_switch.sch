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
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=off}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vbp}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=bus}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=in}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=enb}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 120 2 0 {name=l5 lab=enb}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 20 180 2 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 150 2 0 {name=l8 lab=vss}
T {en inverted, for the gate below} 40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MC l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 2 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 320 30 2 0 {name=l11 lab=delay}
C {devices/lab_pin.sym} 320 0 2 0 {name=l12 lab=vdd}
T {about 0.3 uA at tt from the bias law, W/L 1/16 where the unit's is 2.5} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=MR l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 120 2 0 {name=l13 lab=delay}
C {devices/lab_pin.sym} 280 150 0 0 {name=l14 lab=off}
C {devices/lab_pin.sym} 320 180 2 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 150 2 0 {name=l16 lab=vss}
T {empties the delay while off; L of 0.5 um for low leakage at 85 C} 340 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CD model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 2 0 {name=l17 lab=delay}
C {devices/lab_pin.sym} 600 30 2 0 {name=l18 lab=vss}
T {3 pF: about 5 us to the inverter's threshold at tt, after the input stages settle at every corner} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MTP l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 2 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l20 lab=delay}
C {devices/lab_pin.sym} 920 30 2 0 {name=l21 lab=late}
C {devices/lab_pin.sym} 920 0 2 0 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=MTN l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 120 2 0 {name=l23 lab=late}
C {devices/lab_pin.sym} 880 150 0 0 {name=l24 lab=delay}
C {devices/lab_pin.sym} 920 180 2 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 920 150 2 0 {name=l26 lab=vss}
T {long channels keep the through current small while delay ramps slowly past the threshold} 940 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MNP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l28 lab=enb}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l29 lab=series}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 150 0 0 {name=MNP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 2 0 {name=l31 lab=series}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l32 lab=late}
C {devices/lab_pin.sym} 1220 180 2 0 {name=l33 lab=ready}
C {devices/lab_pin.sym} 1220 150 2 0 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 2 0 {name=l35 lab=ready}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l36 lab=enb}
C {devices/lab_pin.sym} 1520 30 2 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1520 0 2 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 150 0 0 {name=MNN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 120 2 0 {name=l39 lab=ready}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l40 lab=late}
C {devices/lab_pin.sym} 1520 180 2 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1520 150 2 0 {name=l42 lab=vss}
T {ready = en and delay: en alone opens the switch, ahead of the bias cell's off, which drives every stage's switches} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MS l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 2 0 {name=l43 lab=bus}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l44 lab=ready}
C {devices/lab_pin.sym} 1820 30 2 0 {name=l45 lab=in}
C {devices/lab_pin.sym} 1820 0 2 0 {name=l46 lab=vss}
T {bus switch, a few hundred Ohm against the bus's 1 MOhm; small, so its charge moves the bus by a few mV} 1840 -60 0 0 0.2 0.2 {}
