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
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=regulated}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MC l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 lab=delay}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=vdd}
T {about 0.3 uA at tt from the bias law, W/L 1/16 where the unit's is 2.5} 40 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CD model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 3 0 {name=l5 lab=delay}
C {devices/lab_pin.sym} 700 30 1 0 {name=l6 lab=vss}
T {3 pF: about 5 us of regulation before the switch closes, after the
input stages settle at every corner} 740 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MR l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 2 0 {name=l7 lab=delay}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l8 lab=off}
C {devices/lab_pin.sym} 1420 30 2 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 1420 0 2 0 {name=l10 lab=vss}
T {empties the delay while off; L of 0.5 um for low leakage at 85 C} 1440 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MRU l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 2 0 {name=l11 lab=delay}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l12 lab=unregulated}
C {devices/lab_pin.sym} 2120 30 2 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 2120 0 2 0 {name=l14 lab=vss}
T {empties the delay whenever the replica loop leaves regulation, so the
delay counts only time in regulation} 2140 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MUP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 2 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l16 lab=regulated}
C {devices/lab_pin.sym} 20 430 2 0 {name=l17 lab=unregulated}
C {devices/lab_pin.sym} 20 400 2 0 {name=l18 lab=vdd}
T {logic inverter} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=MUN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 370 2 0 {name=l19 lab=unregulated}
C {devices/lab_pin.sym} 680 400 0 0 {name=l20 lab=regulated}
C {devices/lab_pin.sym} 720 430 2 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 720 400 2 0 {name=l22 lab=vss}
T {logic inverter} 740 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MAP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 2 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l24 lab=en}
C {devices/lab_pin.sym} 1420 430 2 0 {name=l25 lab=held}
C {devices/lab_pin.sym} 1420 400 2 0 {name=l26 lab=vdd}
T {held = not (en and delay and regulated); en alone opens the switch,
ahead of the bias cell's off for a fast en edge} 1440 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=MAP2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 370 2 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l28 lab=delay}
C {devices/lab_pin.sym} 2120 430 2 0 {name=l29 lab=held}
C {devices/lab_pin.sym} 2120 400 2 0 {name=l30 lab=vdd}
T {long channel keeps the through current small while delay ramps slowly
past the threshold} 2140 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MAP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 2 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l32 lab=regulated}
C {devices/lab_pin.sym} 20 830 2 0 {name=l33 lab=held}
C {devices/lab_pin.sym} 20 800 2 0 {name=l34 lab=vdd}
T {every input of this gate idles low at power-up, which holds the switch
open at any supply} 40 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=MAN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 770 2 0 {name=l35 lab=held}
C {devices/lab_pin.sym} 680 800 0 0 {name=l36 lab=en}
C {devices/lab_pin.sym} 720 830 2 0 {name=l37 lab=s1}
C {devices/lab_pin.sym} 720 800 2 0 {name=l38 lab=vss}
T {nand stack} 740 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MAN2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 770 2 0 {name=l39 lab=s1}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l40 lab=delay}
C {devices/lab_pin.sym} 1420 830 2 0 {name=l41 lab=s2}
C {devices/lab_pin.sym} 1420 800 2 0 {name=l42 lab=vss}
T {long channel, as MAP2} 1440 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=MAN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 770 2 0 {name=l43 lab=s2}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l44 lab=regulated}
C {devices/lab_pin.sym} 2120 830 2 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 2120 800 2 0 {name=l46 lab=vss}
T {nand stack} 2140 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 2 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l48 lab=held}
C {devices/lab_pin.sym} 20 1230 2 0 {name=l49 lab=ready}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l50 lab=vdd}
T {drives the switch gate} 40 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1200 0 0 {name=MBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1170 2 0 {name=l51 lab=ready}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l52 lab=held}
C {devices/lab_pin.sym} 720 1230 2 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 720 1200 2 0 {name=l54 lab=vss}
T {drives the switch gate} 740 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=MS l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1170 2 0 {name=l55 lab=bus}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l56 lab=ready}
C {devices/lab_pin.sym} 1420 1230 2 0 {name=l57 lab=in}
C {devices/lab_pin.sym} 1420 1200 2 0 {name=l58 lab=vss}
T {bus switch, a few hundred Ohm against the bus's 1 MOhm; small, so its
charge moves the bus by a few mV} 1440 1030 0 0 0.2 0.2 {}
