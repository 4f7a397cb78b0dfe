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
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vbs}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vbt}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=regulated}
T {enable logic} 0 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 2 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 680 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 720 30 2 0 {name=l3 lab=enb}
C {devices/lab_pin.sym} 720 0 2 0 {name=l4 lab=vdd}
T {logic inverter} 740 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 2 0 {name=l5 lab=enb}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 1420 30 2 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 1420 0 2 0 {name=l8 lab=vss}
T {logic inverter} 1440 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 2 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l10 lab=enb}
C {devices/lab_pin.sym} 2120 30 2 0 {name=l11 lab=eni}
C {devices/lab_pin.sym} 2120 0 2 0 {name=l12 lab=vdd}
T {logic inverter} 2140 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 2 0 {name=l13 lab=eni}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l14 lab=enb}
C {devices/lab_pin.sym} 2820 30 2 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 2820 0 2 0 {name=l16 lab=vss}
T {logic inverter} 2840 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MI3P l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 2 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l18 lab=eni}
C {devices/lab_pin.sym} 20 430 2 0 {name=l19 lab=off}
C {devices/lab_pin.sym} 20 400 2 0 {name=l20 lab=vdd}
T {drives every stage's off switches} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=MI3N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 370 2 0 {name=l21 lab=off}
C {devices/lab_pin.sym} 680 400 0 0 {name=l22 lab=eni}
C {devices/lab_pin.sym} 720 430 2 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 720 400 2 0 {name=l24 lab=vss}
T {drives every stage's off switches} 740 230 0 0 0.2 0.2 {}
T {beta multiplier} 1400 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=MPCD l=8u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 370 2 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l26 lab=vbm}
C {devices/lab_pin.sym} 2120 430 2 0 {name=l27 lab=pd}
C {devices/lab_pin.sym} 2120 400 2 0 {name=l28 lab=vdd}
T {core diode, four times MPD's width, so vbm leaves MNBC and MNB room at 1.08 V, 85 C and
bcs passives; L of 8 um for a small Vds dependence} 2140 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 400 0 0 {name=MPCDC l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 370 2 0 {name=l29 lab=pd}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 2820 430 2 0 {name=l31 lab=vbm}
C {devices/lab_pin.sym} 2820 400 2 0 {name=l32 lab=vdd}
T {cascode on vbp, so MPCD sits at MPCM's Vsd and the core's mirror does not follow vdd;
low density keeps MPCD's Vsd above saturation} 2840 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPCM l=8u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 2 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l34 lab=vbm}
C {devices/lab_pin.sym} 20 830 2 0 {name=l35 lab=pm}
C {devices/lab_pin.sym} 20 800 2 0 {name=l36 lab=vdd}
T {core mirror, matches MPCD} 40 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 800 0 0 {name=MPCMC l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 770 2 0 {name=l37 lab=pm}
C {devices/lab_pin.sym} 680 800 0 0 {name=l38 lab=vbp}
C {devices/lab_pin.sym} 720 830 2 0 {name=l39 lab=vbn}
C {devices/lab_pin.sym} 720 800 2 0 {name=l40 lab=vdd}
T {matches MPCDC} 740 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MNAC l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 770 2 0 {name=l41 lab=vbn}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l42 lab=vbc}
C {devices/lab_pin.sym} 1420 830 2 0 {name=l43 lab=na}
C {devices/lab_pin.sym} 1420 800 2 0 {name=l44 lab=vss}
T {low-voltage cascode: MNA's gate on vbn, its drain na at the copies' level,
so MNA, MNP and MNT copy at one Vds} 1440 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=MNA l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 770 2 0 {name=l45 lab=na}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l46 lab=vbn}
C {devices/lab_pin.sym} 2120 830 2 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2120 800 2 0 {name=l48 lab=vss}
T {gm tracks 1/RB} 2140 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 800 0 0 {name=MNBC l=4u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 770 2 0 {name=l49 lab=vbm}
C {devices/lab_pin.sym} 2780 800 0 0 {name=l50 lab=vbc}
C {devices/lab_pin.sym} 2820 830 2 0 {name=l51 lab=nb}
C {devices/lab_pin.sym} 2820 800 2 0 {name=l52 lab=vss}
T {a quarter of MNAC's density: its lower Vgs lifts nb about RB's drop above na,
so MNB copies MNA at nearly the same Vds} 2840 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNB l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 2 0 {name=l53 lab=nb}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l54 lab=vbn}
C {devices/lab_pin.sym} 20 1230 2 0 {name=l55 lab=rs}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l56 lab=vss}
T {K = 4} 40 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 1200 0 0 {name=RB w=2e-6 l=42.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 1170 3 0 {name=l57 lab=rs}
C {devices/lab_pin.sym} 700 1230 1 0 {name=l58 lab=vss}
T {sets I_B, 5.5 kOhm; 42.5 um for the first cut's I_B at tt, 27 C, 1.2 V} 740 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1200 0 0 {name=CBM model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1170 3 0 {name=l59 lab=vbm}
C {devices/lab_pin.sym} 1400 1230 1 0 {name=l60 lab=vdd}
T {vbm decoupling to vdd, 1.35 pF} 1440 1030 0 0 0.2 0.2 {}
T {cascode line} 2100 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1200 0 0 {name=MPC l=8u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1170 2 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l62 lab=vbm}
C {devices/lab_pin.sym} 2820 1230 2 0 {name=l63 lab=pc}
C {devices/lab_pin.sym} 2820 1200 2 0 {name=l64 lab=vdd}
T {copies the core's I_B/2 into MNC} 2840 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPCC l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 2 0 {name=l65 lab=pc}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l66 lab=vbp}
C {devices/lab_pin.sym} 20 1630 2 0 {name=l67 lab=vbc}
C {devices/lab_pin.sym} 20 1600 2 0 {name=l68 lab=vdd}
T {matches MPCDC} 40 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1600 0 0 {name=MNC l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1570 2 0 {name=l69 lab=vbc}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l70 lab=vbc}
C {devices/lab_pin.sym} 720 1630 2 0 {name=l71 lab=nc}
C {devices/lab_pin.sym} 720 1600 2 0 {name=l72 lab=vss}
T {MNAC's density at its current, so vbc less a cascode's Vgs is RC's drop} 740 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1600 0 0 {name=RC w=2e-6 l=115e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 1570 3 0 {name=l73 lab=nc}
C {devices/lab_pin.sym} 1400 1630 1 0 {name=l74 lab=vss}
T {15 kOhm: I_B/2 puts na, np and nt about 0.19 V up at tt; I_B times an rppd
follows the copies' Vdsat over process and temperature} 1440 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1600 0 0 {name=CBC model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1570 3 0 {name=l75 lab=vbc}
C {devices/lab_pin.sym} 2100 1630 1 0 {name=l76 lab=vss}
T {vbc decoupling to vss, 5.4 pF} 2140 1430 0 0 0.2 0.2 {}
T {vbp from a copy of the core} 2800 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MNP l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 2 0 {name=l77 lab=np}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l78 lab=vbn}
C {devices/lab_pin.sym} 20 2030 2 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 20 2000 2 0 {name=l80 lab=vss}
T {copy of MNA} 40 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2000 0 0 {name=MNPC l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1970 2 0 {name=l81 lab=vbp}
C {devices/lab_pin.sym} 680 2000 0 0 {name=l82 lab=vbc}
C {devices/lab_pin.sym} 720 2030 2 0 {name=l83 lab=np}
C {devices/lab_pin.sym} 720 2000 2 0 {name=l84 lab=vss}
T {matches MNAC; its low density leaves MNP room under vbp at 85 C} 740 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2000 0 0 {name=MPD l=4u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1970 2 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=l86 lab=vbp}
C {devices/lab_pin.sym} 1420 2030 2 0 {name=l87 lab=vbp}
C {devices/lab_pin.sym} 1420 2000 2 0 {name=l88 lab=vdd}
T {half unit at I_B/2 sets vbp, the first cut's geometry, so every consumer of
vbp keeps its ratio} 1440 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 2000 0 0 {name=CBP model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1970 3 0 {name=l89 lab=vbp}
C {devices/lab_pin.sym} 2100 2030 1 0 {name=l90 lab=vdd}
T {vbp decoupling to vdd, 5.4 pF} 2140 1830 0 0 0.2 0.2 {}
T {start-up} 2800 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MPS l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 2 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l92 lab=vbp}
C {devices/lab_pin.sym} 20 2430 2 0 {name=l93 lab=st}
C {devices/lab_pin.sym} 20 2400 2 0 {name=l94 lab=vdd}
T {senses I_B/10 on vbp, not on vbm: vbm can sag with the PMOS cascodes off and no
current flowing, while vbp falls only once the whole chain conducts} 40 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2400 0 0 {name=MNS l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 2370 2 0 {name=l95 lab=st}
C {devices/lab_pin.sym} 680 2400 0 0 {name=l96 lab=eni}
C {devices/lab_pin.sym} 720 2430 2 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 720 2400 2 0 {name=l98 lab=vss}
T {weak sink, well below MPS} 740 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2400 0 0 {name=MPSO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 2370 2 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 1380 2400 0 0 {name=l100 lab=eni}
C {devices/lab_pin.sym} 1420 2430 2 0 {name=l101 lab=st}
C {devices/lab_pin.sym} 1420 2400 2 0 {name=l102 lab=vdd}
T {start-up off while disabled} 1440 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2400 0 0 {name=MPST l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 2370 2 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 2080 2400 0 0 {name=l104 lab=st}
C {devices/lab_pin.sym} 2120 2430 2 0 {name=l105 lab=vbn}
C {devices/lab_pin.sym} 2120 2400 2 0 {name=l106 lab=vdd}
T {kicks vbn out of its zero state} 2140 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2400 0 0 {name=MPSTC l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 2370 2 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 2780 2400 0 0 {name=l108 lab=st}
C {devices/lab_pin.sym} 2820 2430 2 0 {name=l109 lab=vbc}
C {devices/lab_pin.sym} 2820 2400 2 0 {name=l110 lab=vdd}
T {lifts vbc out of the cascodes' own zero state} 2840 2230 0 0 0.2 0.2 {}
T {off state} 0 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2800 0 0 {name=MPOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 2770 2 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 680 2800 0 0 {name=l112 lab=eni}
C {devices/lab_pin.sym} 720 2830 2 0 {name=l113 lab=vbp}
C {devices/lab_pin.sym} 720 2800 2 0 {name=l114 lab=vdd}
T {vbp to vdd when disabled} 740 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2800 0 0 {name=MPOFFM l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 2770 2 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1380 2800 0 0 {name=l116 lab=eni}
C {devices/lab_pin.sym} 1420 2830 2 0 {name=l117 lab=vbm}
C {devices/lab_pin.sym} 1420 2800 2 0 {name=l118 lab=vdd}
T {vbm to vdd when disabled} 1440 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2800 0 0 {name=MNOFFN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 2770 2 0 {name=l119 lab=vbn}
C {devices/lab_pin.sym} 2080 2800 0 0 {name=l120 lab=off}
C {devices/lab_pin.sym} 2120 2830 2 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} 2120 2800 2 0 {name=l122 lab=vss}
T {vbn to vss when disabled} 2140 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2800 0 0 {name=MNOFFBC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 2770 2 0 {name=l123 lab=vbc}
C {devices/lab_pin.sym} 2780 2800 0 0 {name=l124 lab=off}
C {devices/lab_pin.sym} 2820 2830 2 0 {name=l125 lab=vss}
C {devices/lab_pin.sym} 2820 2800 2 0 {name=l126 lab=vss}
T {vbc to vss when disabled} 2840 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=MNOFFA l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3170 2 0 {name=l127 lab=na}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l128 lab=off}
C {devices/lab_pin.sym} 20 3230 2 0 {name=l129 lab=vss}
C {devices/lab_pin.sym} 20 3200 2 0 {name=l130 lab=vss}
T {cascode midpoint to vss when disabled} 40 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3200 0 0 {name=MNOFFB l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 3170 2 0 {name=l131 lab=nb}
C {devices/lab_pin.sym} 680 3200 0 0 {name=l132 lab=off}
C {devices/lab_pin.sym} 720 3230 2 0 {name=l133 lab=vss}
C {devices/lab_pin.sym} 720 3200 2 0 {name=l134 lab=vss}
T {cascode midpoint to vss when disabled} 740 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3200 0 0 {name=MNOFFP l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 3170 2 0 {name=l135 lab=np}
C {devices/lab_pin.sym} 1380 3200 0 0 {name=l136 lab=off}
C {devices/lab_pin.sym} 1420 3230 2 0 {name=l137 lab=vss}
C {devices/lab_pin.sym} 1420 3200 2 0 {name=l138 lab=vss}
T {cascode midpoint to vss when disabled} 1440 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3200 0 0 {name=MNOFFT l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 3170 2 0 {name=l139 lab=nt}
C {devices/lab_pin.sym} 2080 3200 0 0 {name=l140 lab=off}
C {devices/lab_pin.sym} 2120 3230 2 0 {name=l141 lab=vss}
C {devices/lab_pin.sym} 2120 3200 2 0 {name=l142 lab=vss}
T {cascode midpoint to vss when disabled} 2140 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 3200 0 0 {name=MPOFFPD l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 3170 2 0 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 2780 3200 0 0 {name=l144 lab=eni}
C {devices/lab_pin.sym} 2820 3230 2 0 {name=l145 lab=pd}
C {devices/lab_pin.sym} 2820 3200 2 0 {name=l146 lab=vdd}
T {cascode midpoint to vdd when disabled} 2840 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=MPOFFPM l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3570 2 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l148 lab=eni}
C {devices/lab_pin.sym} 20 3630 2 0 {name=l149 lab=pm}
C {devices/lab_pin.sym} 20 3600 2 0 {name=l150 lab=vdd}
T {cascode midpoint to vdd when disabled} 40 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3600 0 0 {name=MPOFFPC l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 3570 2 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 680 3600 0 0 {name=l152 lab=eni}
C {devices/lab_pin.sym} 720 3630 2 0 {name=l153 lab=pc}
C {devices/lab_pin.sym} 720 3600 2 0 {name=l154 lab=vdd}
T {cascode midpoint to vdd when disabled} 740 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3600 0 0 {name=MNOFFC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 3570 2 0 {name=l155 lab=vcg}
C {devices/lab_pin.sym} 1380 3600 0 0 {name=l156 lab=off}
C {devices/lab_pin.sym} 1420 3630 2 0 {name=l157 lab=vss}
C {devices/lab_pin.sym} 1420 3600 2 0 {name=l158 lab=vss}
T {vcg to vss when disabled} 1440 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3600 0 0 {name=MNOFFE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 3570 2 0 {name=l159 lab=e}
C {devices/lab_pin.sym} 2080 3600 0 0 {name=l160 lab=off}
C {devices/lab_pin.sym} 2120 3630 2 0 {name=l161 lab=vss}
C {devices/lab_pin.sym} 2120 3600 2 0 {name=l162 lab=vss}
T {amplifier off when disabled} 2140 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 3600 0 0 {name=MNOFFD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 3570 2 0 {name=l163 lab=da}
C {devices/lab_pin.sym} 2780 3600 0 0 {name=l164 lab=off}
C {devices/lab_pin.sym} 2820 3630 2 0 {name=l165 lab=vss}
C {devices/lab_pin.sym} 2820 3600 2 0 {name=l166 lab=vss}
T {amplifier off when disabled} 2840 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4000 0 0 {name=MNOFFS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3970 2 0 {name=l167 lab=vbs}
C {devices/lab_pin.sym} -20 4000 0 0 {name=l168 lab=off}
C {devices/lab_pin.sym} 20 4030 2 0 {name=l169 lab=vss}
C {devices/lab_pin.sym} 20 4000 2 0 {name=l170 lab=vss}
T {sinks off when disabled} 40 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 4000 0 0 {name=MPOFFT l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 3970 2 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 680 4000 0 0 {name=l172 lab=eni}
C {devices/lab_pin.sym} 720 4030 2 0 {name=l173 lab=vbt}
C {devices/lab_pin.sym} 720 4000 2 0 {name=l174 lab=vdd}
T {tails off when disabled} 740 3830 0 0 0.2 0.2 {}
T {sink and tail lines} 1400 3890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 4000 0 0 {name=MPSB l=4u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 3970 2 0 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 2080 4000 0 0 {name=l176 lab=vbp}
C {devices/lab_pin.sym} 2120 4030 2 0 {name=l177 lab=vbs}
C {devices/lab_pin.sym} 2120 4000 2 0 {name=l178 lab=vdd}
T {half unit into MSD sets vbs} 2140 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 4000 0 0 {name=MSD l=10u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 3970 2 0 {name=l179 lab=vbs}
C {devices/lab_pin.sym} 2780 4000 0 0 {name=l180 lab=vbs}
C {devices/lab_pin.sym} 2820 4030 2 0 {name=l181 lab=vss}
C {devices/lab_pin.sym} 2820 4000 2 0 {name=l182 lab=vss}
T {the sinks' geometry at their density, 0.5 units} 2840 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 4400 0 0 {name=CBS model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 4370 3 0 {name=l183 lab=vbs}
C {devices/lab_pin.sym} 0 4430 1 0 {name=l184 lab=vss}
T {vbs decoupling to vss, 1.35 pF} 40 4230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 4400 0 0 {name=MNT l=2u w=11u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 4370 2 0 {name=l185 lab=nt}
C {devices/lab_pin.sym} 680 4400 0 0 {name=l186 lab=vbn}
C {devices/lab_pin.sym} 720 4430 2 0 {name=l187 lab=vss}
C {devices/lab_pin.sym} 720 4400 2 0 {name=l188 lab=vss}
T {copy of MNA into MPT2; 11 um gives the tails the first cut's current at tt,
where MNT's drain sat higher} 740 4230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 4400 0 0 {name=MNTC l=4u w=44u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 4370 2 0 {name=l189 lab=vbt}
C {devices/lab_pin.sym} 1380 4400 0 0 {name=l190 lab=vbc}
C {devices/lab_pin.sym} 1420 4430 2 0 {name=l191 lab=nt}
C {devices/lab_pin.sym} 1420 4400 2 0 {name=l192 lab=vss}
T {matches MNAC at MNT's current} 1440 4230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 4400 0 0 {name=MPT2 l=4u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 4370 2 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 2080 4400 0 0 {name=l194 lab=vbt}
C {devices/lab_pin.sym} 2120 4430 2 0 {name=l195 lab=vbt}
C {devices/lab_pin.sym} 2120 4400 2 0 {name=l196 lab=vdd}
T {vbt at a quarter of vbp's density, so the tails keep saturation at
1.08 V} 2140 4230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 4400 0 0 {name=CBT model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 4370 3 0 {name=l197 lab=vbt}
C {devices/lab_pin.sym} 2800 4430 1 0 {name=l198 lab=vdd}
T {vbt decoupling to vdd, 1.35 pF} 2840 4230 0 0 0.2 0.2 {}
T {cascode line} 0 4690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 4800 0 0 {name=MPV l=2.5u w=19u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 4770 2 0 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 680 4800 0 0 {name=l200 lab=vcp}
C {devices/lab_pin.sym} 720 4830 2 0 {name=l201 lab=vcp}
C {devices/lab_pin.sym} 720 4800 2 0 {name=l202 lab=vdd}
T {Vsg of a long PMOS at moderate density, less M4c's Vsg, sets M4's Vsd;
19 um, since M4c and M5c at 120 um have a lower Vsg that would lift M4's
Vsd and take room from z; it follows Vdsat4 closely enough to keep M4,
M4c and M5c saturated with a full-scale tone} 740 4630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 4800 0 0 {name=MNV l=4u w=38u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 4770 2 0 {name=l203 lab=vcp}
C {devices/lab_pin.sym} 1380 4800 0 0 {name=l204 lab=vbn}
C {devices/lab_pin.sym} 1420 4830 2 0 {name=l205 lab=vss}
C {devices/lab_pin.sym} 1420 4800 2 0 {name=l206 lab=vss}
T {I_B into MPV, uncascoded since vcp leaves no room at 85 C; L of 4 um keeps its
own supply dependence small, and 38 um holds vcp at the first cut's level} 1440 4630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 4800 0 0 {name=CCP model=cap_cmim w=82e-6 l=82e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 4770 3 0 {name=l207 lab=vcp}
C {devices/lab_pin.sym} 2100 4830 1 0 {name=l208 lab=vdd}
T {decoupling to vdd, 10 pF: signal on the cascodes couples into vcp} 2140 4630 0 0 0.2 0.2 {}
T {replica input stage at vref} 2800 4690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5200 0 0 {name=MSR l=10u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 5170 2 0 {name=l209 lab=x}
C {devices/lab_pin.sym} -20 5200 0 0 {name=l210 lab=vbs}
C {devices/lab_pin.sym} 20 5230 2 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 20 5200 2 0 {name=l212 lab=vss}
T {replica input stage: same devices as current_sensor} 40 5030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 5200 0 0 {name=M1R l=0.5u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 5170 2 0 {name=l213 lab=dr}
C {devices/lab_pin.sym} 680 5200 0 0 {name=l214 lab=vor}
C {devices/lab_pin.sym} 720 5230 2 0 {name=l215 lab=x}
C {devices/lab_pin.sym} 720 5200 2 0 {name=l216 lab=vss}
T {same as M1} 740 5030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 5200 0 0 {name=MPR l=1.25u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 5170 2 0 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 1380 5200 0 0 {name=l218 lab=dr}
C {devices/lab_pin.sym} 1420 5230 2 0 {name=l219 lab=dr}
C {devices/lab_pin.sym} 1420 5200 2 0 {name=l220 lab=vdd}
T {same device as M4, so M1R's drain sits at the mirror's diode level, as
in the stages} 1440 5030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 5200 0 0 {name=MTR l=4u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 5170 2 0 {name=l221 lab=vdd}
C {devices/lab_pin.sym} 2080 5200 0 0 {name=l222 lab=vbt}
C {devices/lab_pin.sym} 2120 5230 2 0 {name=l223 lab=tr}
C {devices/lab_pin.sym} 2120 5200 2 0 {name=l224 lab=vdd}
T {same as MT} 2140 5030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 5200 0 0 {name=MPAR l=4u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 5170 2 0 {name=l225 lab=tr}
C {devices/lab_pin.sym} 2780 5200 0 0 {name=l226 lab=x}
C {devices/lab_pin.sym} 2820 5230 2 0 {name=l227 lab=vor}
C {devices/lab_pin.sym} 2820 5200 2 0 {name=l228 lab=tr}
T {same as MPA} 2840 5030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5600 0 0 {name=MPBR l=4u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 5570 2 0 {name=l229 lab=tr}
C {devices/lab_pin.sym} -20 5600 0 0 {name=l230 lab=vcgr}
C {devices/lab_pin.sym} 20 5630 2 0 {name=l231 lab=dmr}
C {devices/lab_pin.sym} 20 5600 2 0 {name=l232 lab=tr}
T {same as MPB, its gate vcgr joins vcg in cumlad so that the loop can be
opened} 40 5430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 5600 0 0 {name=MNBR l=6u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 5570 2 0 {name=l233 lab=dmr}
C {devices/lab_pin.sym} 680 5600 0 0 {name=l234 lab=dmr}
C {devices/lab_pin.sym} 720 5630 2 0 {name=l235 lab=vss}
C {devices/lab_pin.sym} 720 5600 2 0 {name=l236 lab=vss}
T {same as MNB} 740 5430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 5600 0 0 {name=MNAR l=6u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 5570 2 0 {name=l237 lab=vor}
C {devices/lab_pin.sym} 1380 5600 0 0 {name=l238 lab=dmr}
C {devices/lab_pin.sym} 1420 5630 2 0 {name=l239 lab=vss}
C {devices/lab_pin.sym} 1420 5600 2 0 {name=l240 lab=vss}
T {same as MNA} 1440 5430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 5600 0 0 {name=RCR w=2e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 5570 3 0 {name=l241 lab=vor}
C {devices/lab_pin.sym} 2100 5630 1 0 {name=l242 lab=vcr}
T {same as RC} 2140 5430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 5600 0 0 {name=CCR model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 5570 3 0 {name=l243 lab=vcr}
C {devices/lab_pin.sym} 2800 5630 1 0 {name=l244 lab=vss}
T {same as CC} 2840 5430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6000 0 0 {name=MOFFR l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 5970 2 0 {name=l245 lab=vor}
C {devices/lab_pin.sym} -20 6000 0 0 {name=l246 lab=off}
C {devices/lab_pin.sym} 20 6030 2 0 {name=l247 lab=vss}
C {devices/lab_pin.sym} 20 6000 2 0 {name=l248 lab=vss}
T {same as MOFF} 40 5830 0 0 0.2 0.2 {}
T {error amplifier} 700 5890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 6000 0 0 {name=MPT l=4u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 5970 2 0 {name=l249 lab=vdd}
C {devices/lab_pin.sym} 1380 6000 0 0 {name=l250 lab=vbt}
C {devices/lab_pin.sym} 1420 6030 2 0 {name=l251 lab=t}
C {devices/lab_pin.sym} 1420 6000 2 0 {name=l252 lab=vdd}
T {half unit tail from vbt, so it keeps saturation at 1.08 V and 85 C} 1440 5830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 6000 0 0 {name=MPA l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 5970 2 0 {name=l253 lab=sa}
C {devices/lab_pin.sym} 2080 6000 0 0 {name=l254 lab=x}
C {devices/lab_pin.sym} 2120 6030 2 0 {name=l255 lab=da}
C {devices/lab_pin.sym} 2120 6000 2 0 {name=l256 lab=vdd}
T {compares the replica's input x with vref; W*L of 80 um2 for 0.35 mV of
pair sigma, low density keeps the tail clear of vdd} 2140 5830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 6000 0 0 {name=MPB l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 5970 2 0 {name=l257 lab=sb}
C {devices/lab_pin.sym} 2780 6000 0 0 {name=l258 lab=vref}
C {devices/lab_pin.sym} 2820 6030 2 0 {name=l259 lab=e}
C {devices/lab_pin.sym} 2820 6000 2 0 {name=l260 lab=vdd}
T {matches MPA} 2840 5830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 6400 0 0 {name=RDA w=2e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 6370 3 0 {name=l261 lab=t}
C {devices/lab_pin.sym} 0 6430 1 0 {name=l262 lab=sa}
T {light degeneration, 2.6 kOhm} 40 6230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 6400 0 0 {name=RDB w=2e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 6370 3 0 {name=l263 lab=t}
C {devices/lab_pin.sym} 700 6430 1 0 {name=l264 lab=sb}
T {light degeneration, 2.6 kOhm} 740 6230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 6400 0 0 {name=MNLA l=8u w=22u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 6370 2 0 {name=l265 lab=da}
C {devices/lab_pin.sym} 1380 6400 0 0 {name=l266 lab=da}
C {devices/lab_pin.sym} 1420 6430 2 0 {name=l267 lab=vss}
C {devices/lab_pin.sym} 1420 6400 2 0 {name=l268 lab=vss}
T {W*L of 176 um2 for 0.42 mV of pair sigma; W/L of 2.75 at a quarter of
MNG's current matches MNG's density, so e sits at da in balance} 1440 6230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 6400 0 0 {name=MNLB l=8u w=22u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 6370 2 0 {name=l269 lab=e}
C {devices/lab_pin.sym} 2080 6400 0 0 {name=l270 lab=da}
C {devices/lab_pin.sym} 2120 6430 2 0 {name=l271 lab=vss}
C {devices/lab_pin.sym} 2120 6400 2 0 {name=l272 lab=vss}
T {matches MNLA} 2140 6230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 6400 0 0 {name=MPL l=4u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 6370 2 0 {name=l273 lab=vdd}
C {devices/lab_pin.sym} 2780 6400 0 0 {name=l274 lab=vbp}
C {devices/lab_pin.sym} 2820 6430 2 0 {name=l275 lab=vcg}
C {devices/lab_pin.sym} 2820 6400 2 0 {name=l276 lab=vdd}
T {unit load} 2840 6230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6800 0 0 {name=MNG l=5u w=55u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 6770 2 0 {name=l277 lab=vcg}
C {devices/lab_pin.sym} -20 6800 0 0 {name=l278 lab=e}
C {devices/lab_pin.sym} 20 6830 2 0 {name=l279 lab=vss}
C {devices/lab_pin.sym} 20 6800 2 0 {name=l280 lab=vss}
T {half the density of the first cut, so with vcg at vref it keeps 70 mV
over Vdsat at the fast hot corners} 40 6630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 6800 0 0 {name=RZ w=2e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 6770 3 0 {name=l281 lab=e}
C {devices/lab_pin.sym} 700 6830 1 0 {name=l282 lab=ez}
T {cancels the right-half-plane zero} 740 6630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 6800 0 0 {name=CC model=cap_cmim w=82e-6 l=82e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 6770 3 0 {name=l283 lab=ez}
C {devices/lab_pin.sym} 1400 6830 1 0 {name=l284 lab=vcg}
T {Miller, 10 pF, UGF 1.0 to 1.7 MHz} 1440 6630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 6800 0 0 {name=CVCG model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 6770 3 0 {name=l285 lab=vcg}
C {devices/lab_pin.sym} 2100 6830 1 0 {name=l286 lab=vss}
T {vcg decoupling, 1.35 pF; the 4 pF of the first cut slowed the replica loop
and passed more supply ripple at 2 MHz} 2140 6630 0 0 0.2 0.2 {}
T {regulation detector} 2800 6690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 7200 0 0 {name=MDQ l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 7170 2 0 {name=l287 lab=vdd}
C {devices/lab_pin.sym} -20 7200 0 0 {name=l288 lab=q}
C {devices/lab_pin.sym} 20 7230 2 0 {name=l289 lab=q}
C {devices/lab_pin.sym} 20 7200 2 0 {name=l290 lab=vdd}
T {carries the detector's current into MDR} 40 7030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 7200 0 0 {name=MDM l=6u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 7170 2 0 {name=l291 lab=q}
C {devices/lab_pin.sym} 680 7200 0 0 {name=l292 lab=dmr}
C {devices/lab_pin.sym} 720 7230 2 0 {name=l293 lab=sense}
C {devices/lab_pin.sym} 720 7200 2 0 {name=l294 lab=vss}
T {regulation detector: conducts once dmr, the replica OTA's mirror node,
nears its level, that is once x follows vcg} 740 7030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 7200 0 0 {name=MDN l=5u w=22u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 7170 2 0 {name=l295 lab=sense}
C {devices/lab_pin.sym} 1380 7200 0 0 {name=l296 lab=e}
C {devices/lab_pin.sym} 1420 7230 2 0 {name=l297 lab=vss}
C {devices/lab_pin.sym} 1420 7200 2 0 {name=l298 lab=vss}
T {conducts once e is high enough for MNG to carry MPL's current, that is
once x has reached vref} 1440 7030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 7200 0 0 {name=MDR l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 7170 2 0 {name=l299 lab=vdd}
C {devices/lab_pin.sym} 2080 7200 0 0 {name=l300 lab=q}
C {devices/lab_pin.sym} 2120 7230 2 0 {name=l301 lab=regulated}
C {devices/lab_pin.sym} 2120 7200 2 0 {name=l302 lab=vdd}
T {mirrors it into regulated} 2140 7030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 7200 0 0 {name=MDS l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 7170 2 0 {name=l303 lab=regulated}
C {devices/lab_pin.sym} 2780 7200 0 0 {name=l304 lab=vbn}
C {devices/lab_pin.sym} 2820 7230 2 0 {name=l305 lab=vss}
C {devices/lab_pin.sym} 2820 7200 2 0 {name=l306 lab=vss}
T {0.1 units against the stack's 0.2 in regulation; holds regulated low
otherwise, and regulated starts low at power-up} 2840 7030 0 0 0.2 0.2 {}
T {wire loads} 0 7490 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 7600 0 0 {name=C_wire_vcg m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 700 7570 3 0 {name=l307 lab=vcg}
C {devices/lab_pin.sym} 700 7630 1 0 {name=l308 lab=vss}
C {devices/capa.sym} 1400 7600 0 0 {name=C_wire_vbp m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 7570 3 0 {name=l309 lab=vbp}
C {devices/lab_pin.sym} 1400 7630 1 0 {name=l310 lab=vss}
C {devices/capa.sym} 2100 7600 0 0 {name=C_wire_x m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2100 7570 3 0 {name=l311 lab=x}
C {devices/lab_pin.sym} 2100 7630 1 0 {name=l312 lab=vss}
C {devices/capa.sym} 2800 7600 0 0 {name=C_wire_vor m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2800 7570 3 0 {name=l313 lab=vor}
C {devices/lab_pin.sym} 2800 7630 1 0 {name=l314 lab=vss}
C {devices/capa.sym} 0 8000 0 0 {name=C_wire_e m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 7970 3 0 {name=l315 lab=e}
C {devices/lab_pin.sym} 0 8030 1 0 {name=l316 lab=vss}
T {estimated wire loads} 40 7830 0 0 0.2 0.2 {}
