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
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vref}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=en}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vbp}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vcg}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=off}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vcgr}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vcp}
T {replica gate, joined to vcg above so that the loop can be opened} -380 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -30 20 -60 {lab=vdd}
C {devices/lab_pin.sym} 20 -60 3 0 {name=l1 lab=vdd}
N 20 30 20 60 {lab=enb}
C {devices/lab_pin.sym} 20 60 1 0 {name=l2 lab=enb}
N -20 0 -60 0 {lab=en}
C {devices/lab_pin.sym} -60 0 0 0 {name=l3 lab=en}
N 20 0 60 0 {lab=vdd}
C {devices/lab_pin.sym} 60 0 2 0 {name=l4 lab=vdd}
T {logic inverter} -60 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 -30 320 -60 {lab=enb}
C {devices/lab_pin.sym} 320 -60 3 0 {name=l5 lab=enb}
N 320 30 320 60 {lab=vss}
C {devices/lab_pin.sym} 320 60 1 0 {name=l6 lab=vss}
N 280 0 240 0 {lab=en}
C {devices/lab_pin.sym} 240 0 0 0 {name=l7 lab=en}
N 320 0 360 0 {lab=vss}
C {devices/lab_pin.sym} 360 0 2 0 {name=l8 lab=vss}
T {logic inverter} 240 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 -30 620 -60 {lab=vdd}
C {devices/lab_pin.sym} 620 -60 3 0 {name=l9 lab=vdd}
N 620 30 620 60 {lab=eni}
C {devices/lab_pin.sym} 620 60 1 0 {name=l10 lab=eni}
N 580 0 540 0 {lab=enb}
C {devices/lab_pin.sym} 540 0 0 0 {name=l11 lab=enb}
N 620 0 660 0 {lab=vdd}
C {devices/lab_pin.sym} 660 0 2 0 {name=l12 lab=vdd}
T {logic inverter} 540 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 -30 920 -60 {lab=eni}
C {devices/lab_pin.sym} 920 -60 3 0 {name=l13 lab=eni}
N 920 30 920 60 {lab=vss}
C {devices/lab_pin.sym} 920 60 1 0 {name=l14 lab=vss}
N 880 0 840 0 {lab=enb}
C {devices/lab_pin.sym} 840 0 0 0 {name=l15 lab=enb}
N 920 0 960 0 {lab=vss}
C {devices/lab_pin.sym} 960 0 2 0 {name=l16 lab=vss}
T {logic inverter} 840 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MI3P l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 -30 1220 -60 {lab=vdd}
C {devices/lab_pin.sym} 1220 -60 3 0 {name=l17 lab=vdd}
N 1220 30 1220 60 {lab=off}
C {devices/lab_pin.sym} 1220 60 1 0 {name=l18 lab=off}
N 1180 0 1140 0 {lab=eni}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l19 lab=eni}
N 1220 0 1260 0 {lab=vdd}
C {devices/lab_pin.sym} 1260 0 2 0 {name=l20 lab=vdd}
T {drives 20 switch gates} 1140 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MI3N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1520 -30 1520 -60 {lab=off}
C {devices/lab_pin.sym} 1520 -60 3 0 {name=l21 lab=off}
N 1520 30 1520 60 {lab=vss}
C {devices/lab_pin.sym} 1520 60 1 0 {name=l22 lab=vss}
N 1480 0 1440 0 {lab=eni}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l23 lab=eni}
N 1520 0 1560 0 {lab=vss}
C {devices/lab_pin.sym} 1560 0 2 0 {name=l24 lab=vss}
T {drives 20 switch gates} 1440 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MPD l=4u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 220 20 190 {lab=vdd}
C {devices/lab_pin.sym} 20 190 3 0 {name=l25 lab=vdd}
N 20 280 20 310 {lab=vbp}
C {devices/lab_pin.sym} 20 310 1 0 {name=l26 lab=vbp}
N -20 250 -60 250 {lab=vbp}
C {devices/lab_pin.sym} -60 250 0 0 {name=l27 lab=vbp}
N 20 250 60 250 {lab=vdd}
C {devices/lab_pin.sym} 60 250 2 0 {name=l28 lab=vdd}
T {half unit at I_B/2 sets vbp} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=MPM l=4u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 220 320 190 {lab=vdd}
C {devices/lab_pin.sym} 320 190 3 0 {name=l29 lab=vdd}
N 320 280 320 310 {lab=vbn}
C {devices/lab_pin.sym} 320 310 1 0 {name=l30 lab=vbn}
N 280 250 240 250 {lab=vbp}
C {devices/lab_pin.sym} 240 250 0 0 {name=l31 lab=vbp}
N 320 250 360 250 {lab=vdd}
C {devices/lab_pin.sym} 360 250 2 0 {name=l32 lab=vdd}
T {half unit mirror} 240 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MNA l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 220 620 190 {lab=vbn}
C {devices/lab_pin.sym} 620 190 3 0 {name=l33 lab=vbn}
N 620 280 620 310 {lab=vss}
C {devices/lab_pin.sym} 620 310 1 0 {name=l34 lab=vss}
N 580 250 540 250 {lab=vbn}
C {devices/lab_pin.sym} 540 250 0 0 {name=l35 lab=vbn}
N 620 250 660 250 {lab=vss}
C {devices/lab_pin.sym} 660 250 2 0 {name=l36 lab=vss}
T {M1 current density, gm tracks 1/R} 540 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=MNB l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 220 920 190 {lab=vbp}
C {devices/lab_pin.sym} 920 190 3 0 {name=l37 lab=vbp}
N 920 280 920 310 {lab=rs}
C {devices/lab_pin.sym} 920 310 1 0 {name=l38 lab=rs}
N 880 250 840 250 {lab=vbn}
C {devices/lab_pin.sym} 840 250 0 0 {name=l39 lab=vbn}
N 920 250 960 250 {lab=vss}
C {devices/lab_pin.sym} 960 250 2 0 {name=l40 lab=vss}
T {K = 4} 840 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=MPS l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 220 1220 190 {lab=vdd}
C {devices/lab_pin.sym} 1220 190 3 0 {name=l41 lab=vdd}
N 1220 280 1220 310 {lab=st}
C {devices/lab_pin.sym} 1220 310 1 0 {name=l42 lab=st}
N 1180 250 1140 250 {lab=vbp}
C {devices/lab_pin.sym} 1140 250 0 0 {name=l43 lab=vbp}
N 1220 250 1260 250 {lab=vdd}
C {devices/lab_pin.sym} 1260 250 2 0 {name=l44 lab=vdd}
T {senses bias current, I_B/10} 1140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 250 0 0 {name=MNS l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1520 220 1520 190 {lab=st}
C {devices/lab_pin.sym} 1520 190 3 0 {name=l45 lab=st}
N 1520 280 1520 310 {lab=vss}
C {devices/lab_pin.sym} 1520 310 1 0 {name=l46 lab=vss}
N 1480 250 1440 250 {lab=eni}
C {devices/lab_pin.sym} 1440 250 0 0 {name=l47 lab=eni}
N 1520 250 1560 250 {lab=vss}
C {devices/lab_pin.sym} 1560 250 2 0 {name=l48 lab=vss}
T {weak sink, well below MPS} 1440 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPSO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 470 20 440 {lab=vdd}
C {devices/lab_pin.sym} 20 440 3 0 {name=l49 lab=vdd}
N 20 530 20 560 {lab=st}
C {devices/lab_pin.sym} 20 560 1 0 {name=l50 lab=st}
N -20 500 -60 500 {lab=eni}
C {devices/lab_pin.sym} -60 500 0 0 {name=l51 lab=eni}
N 20 500 60 500 {lab=vdd}
C {devices/lab_pin.sym} 60 500 2 0 {name=l52 lab=vdd}
T {start-up off while disabled} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MPST l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 470 320 440 {lab=vdd}
C {devices/lab_pin.sym} 320 440 3 0 {name=l53 lab=vdd}
N 320 530 320 560 {lab=vbn}
C {devices/lab_pin.sym} 320 560 1 0 {name=l54 lab=vbn}
N 280 500 240 500 {lab=st}
C {devices/lab_pin.sym} 240 500 0 0 {name=l55 lab=st}
N 320 500 360 500 {lab=vdd}
C {devices/lab_pin.sym} 360 500 2 0 {name=l56 lab=vdd}
T {kicks vbn out of zero state} 240 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MPOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 470 620 440 {lab=vdd}
C {devices/lab_pin.sym} 620 440 3 0 {name=l57 lab=vdd}
N 620 530 620 560 {lab=vbp}
C {devices/lab_pin.sym} 620 560 1 0 {name=l58 lab=vbp}
N 580 500 540 500 {lab=eni}
C {devices/lab_pin.sym} 540 500 0 0 {name=l59 lab=eni}
N 620 500 660 500 {lab=vdd}
C {devices/lab_pin.sym} 660 500 2 0 {name=l60 lab=vdd}
T {vbp to vdd when disabled} 540 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=MNOFFN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 470 920 440 {lab=vbn}
C {devices/lab_pin.sym} 920 440 3 0 {name=l61 lab=vbn}
N 920 530 920 560 {lab=vss}
C {devices/lab_pin.sym} 920 560 1 0 {name=l62 lab=vss}
N 880 500 840 500 {lab=off}
C {devices/lab_pin.sym} 840 500 0 0 {name=l63 lab=off}
N 920 500 960 500 {lab=vss}
C {devices/lab_pin.sym} 960 500 2 0 {name=l64 lab=vss}
T {vbn to vss when disabled} 840 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MNOFFC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 470 1220 440 {lab=vcg}
C {devices/lab_pin.sym} 1220 440 3 0 {name=l65 lab=vcg}
N 1220 530 1220 560 {lab=vss}
C {devices/lab_pin.sym} 1220 560 1 0 {name=l66 lab=vss}
N 1180 500 1140 500 {lab=off}
C {devices/lab_pin.sym} 1140 500 0 0 {name=l67 lab=off}
N 1220 500 1260 500 {lab=vss}
C {devices/lab_pin.sym} 1260 500 2 0 {name=l68 lab=vss}
T {vcg to vss when disabled} 1140 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=MNOFFY l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1520 470 1520 440 {lab=yr}
C {devices/lab_pin.sym} 1520 440 3 0 {name=l69 lab=yr}
N 1520 530 1520 560 {lab=vss}
C {devices/lab_pin.sym} 1520 560 1 0 {name=l70 lab=vss}
N 1480 500 1440 500 {lab=off}
C {devices/lab_pin.sym} 1440 500 0 0 {name=l71 lab=off}
N 1520 500 1560 500 {lab=vss}
C {devices/lab_pin.sym} 1560 500 2 0 {name=l72 lab=vss}
T {replica sink off when disabled} 1440 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MNOFFE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 720 20 690 {lab=e}
C {devices/lab_pin.sym} 20 690 3 0 {name=l73 lab=e}
N 20 780 20 810 {lab=vss}
C {devices/lab_pin.sym} 20 810 1 0 {name=l74 lab=vss}
N -20 750 -60 750 {lab=off}
C {devices/lab_pin.sym} -60 750 0 0 {name=l75 lab=off}
N 20 750 60 750 {lab=vss}
C {devices/lab_pin.sym} 60 750 2 0 {name=l76 lab=vss}
T {amplifier off when disabled} -60 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 750 0 0 {name=MNOFFD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 720 320 690 {lab=da}
C {devices/lab_pin.sym} 320 690 3 0 {name=l77 lab=da}
N 320 780 320 810 {lab=vss}
C {devices/lab_pin.sym} 320 810 1 0 {name=l78 lab=vss}
N 280 750 240 750 {lab=off}
C {devices/lab_pin.sym} 240 750 0 0 {name=l79 lab=off}
N 320 750 360 750 {lab=vss}
C {devices/lab_pin.sym} 360 750 2 0 {name=l80 lab=vss}
T {amplifier off when disabled} 240 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 750 0 0 {name=MPR l=4u w=25u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 620 720 620 690 {lab=vdd}
C {devices/lab_pin.sym} 620 690 3 0 {name=l81 lab=vdd}
N 620 780 620 810 {lab=yr}
C {devices/lab_pin.sym} 620 810 1 0 {name=l82 lab=yr}
N 580 750 540 750 {lab=vbp}
C {devices/lab_pin.sym} 540 750 0 0 {name=l83 lab=vbp}
N 620 750 660 750 {lab=vdd}
C {devices/lab_pin.sym} 660 750 2 0 {name=l84 lab=vdd}
T {1.25 units, as the stages' I_B source} 540 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 750 0 0 {name=MN1R l=1u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 720 920 690 {lab=yr}
C {devices/lab_pin.sym} 920 690 3 0 {name=l85 lab=yr}
N 920 780 920 810 {lab=x}
C {devices/lab_pin.sym} 920 810 1 0 {name=l86 lab=x}
N 880 750 840 750 {lab=vcgr}
C {devices/lab_pin.sym} 840 750 0 0 {name=l87 lab=vcgr}
N 920 750 960 750 {lab=vss}
C {devices/lab_pin.sym} 960 750 2 0 {name=l88 lab=vss}
T {same device as M1} 840 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=MN2R l=5u w=27.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 720 1220 690 {lab=x}
C {devices/lab_pin.sym} 1220 690 3 0 {name=l89 lab=x}
N 1220 780 1220 810 {lab=vss}
C {devices/lab_pin.sym} 1220 810 1 0 {name=l90 lab=vss}
N 1180 750 1140 750 {lab=yr}
C {devices/lab_pin.sym} 1140 750 0 0 {name=l91 lab=yr}
N 1220 750 1260 750 {lab=vss}
C {devices/lab_pin.sym} 1260 750 2 0 {name=l92 lab=vss}
T {same device as M2} 1140 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 750 0 0 {name=MPT l=4u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1520 720 1520 690 {lab=vdd}
C {devices/lab_pin.sym} 1520 690 3 0 {name=l93 lab=vdd}
N 1520 780 1520 810 {lab=t}
C {devices/lab_pin.sym} 1520 810 1 0 {name=l94 lab=t}
N 1480 750 1440 750 {lab=vbp}
C {devices/lab_pin.sym} 1440 750 0 0 {name=l95 lab=vbp}
N 1520 750 1560 750 {lab=vdd}
C {devices/lab_pin.sym} 1560 750 2 0 {name=l96 lab=vdd}
T {half unit tail} 1440 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPA l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 970 20 940 {lab=sa}
C {devices/lab_pin.sym} 20 940 3 0 {name=l97 lab=sa}
N 20 1030 20 1060 {lab=da}
C {devices/lab_pin.sym} 20 1060 1 0 {name=l98 lab=da}
N -20 1000 -60 1000 {lab=x}
C {devices/lab_pin.sym} -60 1000 0 0 {name=l99 lab=x}
N 20 1000 60 1000 {lab=vdd}
C {devices/lab_pin.sym} 60 1000 2 0 {name=l100 lab=vdd}
T {W*L 40 um^2 for offset} -60 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=MPB l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 970 320 940 {lab=sb}
C {devices/lab_pin.sym} 320 940 3 0 {name=l101 lab=sb}
N 320 1030 320 1060 {lab=e}
C {devices/lab_pin.sym} 320 1060 1 0 {name=l102 lab=e}
N 280 1000 240 1000 {lab=vref}
C {devices/lab_pin.sym} 240 1000 0 0 {name=l103 lab=vref}
N 320 1000 360 1000 {lab=vdd}
C {devices/lab_pin.sym} 360 1000 2 0 {name=l104 lab=vdd}
T {W*L 40 um^2 for offset} 240 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MNLA l=5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 970 620 940 {lab=da}
C {devices/lab_pin.sym} 620 940 3 0 {name=l105 lab=da}
N 620 1030 620 1060 {lab=vss}
C {devices/lab_pin.sym} 620 1060 1 0 {name=l106 lab=vss}
N 580 1000 540 1000 {lab=da}
C {devices/lab_pin.sym} 540 1000 0 0 {name=l107 lab=da}
N 620 1000 660 1000 {lab=vss}
C {devices/lab_pin.sym} 660 1000 2 0 {name=l108 lab=vss}
T {quarter of MNG} 540 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MNLB l=5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 920 970 920 940 {lab=e}
C {devices/lab_pin.sym} 920 940 3 0 {name=l109 lab=e}
N 920 1030 920 1060 {lab=vss}
C {devices/lab_pin.sym} 920 1060 1 0 {name=l110 lab=vss}
N 880 1000 840 1000 {lab=da}
C {devices/lab_pin.sym} 840 1000 0 0 {name=l111 lab=da}
N 920 1000 960 1000 {lab=vss}
C {devices/lab_pin.sym} 960 1000 2 0 {name=l112 lab=vss}
T {quarter of MNG} 840 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MPL l=4u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 970 1220 940 {lab=vdd}
C {devices/lab_pin.sym} 1220 940 3 0 {name=l113 lab=vdd}
N 1220 1030 1220 1060 {lab=vcg}
C {devices/lab_pin.sym} 1220 1060 1 0 {name=l114 lab=vcg}
N 1180 1000 1140 1000 {lab=vbp}
C {devices/lab_pin.sym} 1140 1000 0 0 {name=l115 lab=vbp}
N 1220 1000 1260 1000 {lab=vdd}
C {devices/lab_pin.sym} 1260 1000 2 0 {name=l116 lab=vdd}
T {unit load} 1140 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MNG l=5u w=27.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1520 970 1520 940 {lab=vcg}
C {devices/lab_pin.sym} 1520 940 3 0 {name=l117 lab=vcg}
N 1520 1030 1520 1060 {lab=vss}
C {devices/lab_pin.sym} 1520 1060 1 0 {name=l118 lab=vss}
N 1480 1000 1440 1000 {lab=e}
C {devices/lab_pin.sym} 1440 1000 0 0 {name=l119 lab=e}
N 1520 1000 1560 1000 {lab=vss}
C {devices/lab_pin.sym} 1560 1000 2 0 {name=l120 lab=vss}
T {M2 device, e sits at yr level} 1440 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=RB w=2e-6 l=44e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 0 1470 0 1440 {lab=rs}
C {devices/lab_pin.sym} 0 1440 3 0 {name=l121 lab=rs}
N 0 1530 0 1560 {lab=vss}
C {devices/lab_pin.sym} 0 1560 1 0 {name=l122 lab=vss}
T {sets I_B, 5.7 kOhm} -60 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1500 0 0 {name=RDA w=2e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 300 1470 300 1440 {lab=t}
C {devices/lab_pin.sym} 300 1440 3 0 {name=l123 lab=t}
N 300 1530 300 1560 {lab=sa}
C {devices/lab_pin.sym} 300 1560 1 0 {name=l124 lab=sa}
T {degeneration, 10 kOhm} 240 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1500 0 0 {name=RDB w=2e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 600 1470 600 1440 {lab=t}
C {devices/lab_pin.sym} 600 1440 3 0 {name=l125 lab=t}
N 600 1530 600 1560 {lab=sb}
C {devices/lab_pin.sym} 600 1560 1 0 {name=l126 lab=sb}
T {degeneration, 10 kOhm} 540 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1500 0 0 {name=RZ w=2e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 900 1470 900 1440 {lab=e}
C {devices/lab_pin.sym} 900 1440 3 0 {name=l127 lab=e}
N 900 1530 900 1560 {lab=ez}
C {devices/lab_pin.sym} 900 1560 1 0 {name=l128 lab=ez}
T {cancels the right-half-plane zero} 840 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1750 0 0 {name=CBP model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N 0 1720 0 1690 {lab=vbp}
C {devices/lab_pin.sym} 0 1690 3 0 {name=l129 lab=vbp}
N 0 1780 0 1810 {lab=vdd}
C {devices/lab_pin.sym} 0 1810 1 0 {name=l130 lab=vdd}
T {vbp decoupling to vdd, 1.35 pF} -60 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1750 0 0 {name=CC model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
N 300 1720 300 1690 {lab=ez}
C {devices/lab_pin.sym} 300 1690 3 0 {name=l131 lab=ez}
N 300 1780 300 1810 {lab=vcg}
C {devices/lab_pin.sym} 300 1810 1 0 {name=l132 lab=vcg}
T {Miller, 5 pF, UGF near 1 MHz} 240 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1750 0 0 {name=CVCG model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
N 600 1720 600 1690 {lab=vcg}
C {devices/lab_pin.sym} 600 1690 3 0 {name=l133 lab=vcg}
N 600 1780 600 1810 {lab=vss}
C {devices/lab_pin.sym} 600 1810 1 0 {name=l134 lab=vss}
T {vcg decoupling, 4 pF} 540 1820 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2000 0 0 {name=C_wire_vcg m=1 value=50f footprint=1206 device="ceramic capacitor"}
N 0 1970 0 1940 {lab=vcg}
C {devices/lab_pin.sym} 0 1940 3 0 {name=l135 lab=vcg}
N 0 2030 0 2060 {lab=vss}
C {devices/lab_pin.sym} 0 2060 1 0 {name=l136 lab=vss}
C {devices/capa.sym} 200 2000 0 0 {name=C_wire_vbp m=1 value=50f footprint=1206 device="ceramic capacitor"}
N 200 1970 200 1940 {lab=vbp}
C {devices/lab_pin.sym} 200 1940 3 0 {name=l137 lab=vbp}
N 200 2030 200 2060 {lab=vss}
C {devices/lab_pin.sym} 200 2060 1 0 {name=l138 lab=vss}
C {devices/capa.sym} 400 2000 0 0 {name=C_wire_yr m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 400 1970 400 1940 {lab=yr}
C {devices/lab_pin.sym} 400 1940 3 0 {name=l139 lab=yr}
N 400 2030 400 2060 {lab=vss}
C {devices/lab_pin.sym} 400 2060 1 0 {name=l140 lab=vss}
C {devices/capa.sym} 600 2000 0 0 {name=C_wire_x m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 600 1970 600 1940 {lab=x}
C {devices/lab_pin.sym} 600 1940 3 0 {name=l141 lab=x}
N 600 2030 600 2060 {lab=vss}
C {devices/lab_pin.sym} 600 2060 1 0 {name=l142 lab=vss}
C {devices/capa.sym} 800 2000 0 0 {name=C_wire_e m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 800 1970 800 1940 {lab=e}
C {devices/lab_pin.sym} 800 1940 3 0 {name=l143 lab=e}
N 800 2030 800 2060 {lab=vss}
C {devices/lab_pin.sym} 800 2060 1 0 {name=l144 lab=vss}
T {estimated wire loads} -60 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1300 0 0 {name=MPV l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1270 2 0 {name=l200 lab=vdd}
C {devices/lab_pin.sym} 1820 1330 2 0 {name=l201 lab=vcp}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l202 lab=vcp}
C {devices/lab_pin.sym} 1820 1300 2 0 {name=l203 lab=vdd}
T {a tenth of the subtractor's cascode in W at 0.8 of its current, so M4 and M5 keep about 0.2 V of Vsd} 1840 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1500 0 0 {name=MNV l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1470 2 0 {name=l204 lab=vcp}
C {devices/lab_pin.sym} 1820 1530 2 0 {name=l205 lab=vss}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l206 lab=vbn}
C {devices/lab_pin.sym} 1820 1500 2 0 {name=l207 lab=vss}
T {twice MNA, sinks I_B} 1840 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1300 0 0 {name=CCP model=cap_cmim w=82e-6 l=82e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1270 0 0 {name=l208 lab=vcp}
C {devices/lab_pin.sym} 2100 1330 0 0 {name=l209 lab=vdd}
T {decoupling to vdd, 10 pF: signal on the cascodes couples into vcp} 2140 1240 0 0 0.2 0.2 {}
