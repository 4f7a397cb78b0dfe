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
T {beta multiplier and start-up} 1400 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=MPD l=4u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 370 2 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l26 lab=vbp}
C {devices/lab_pin.sym} 2120 430 2 0 {name=l27 lab=vbp}
C {devices/lab_pin.sym} 2120 400 2 0 {name=l28 lab=vdd}
T {half unit at I_B/2 sets vbp} 2140 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 400 0 0 {name=MPM l=4u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 370 2 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 2820 430 2 0 {name=l31 lab=vbn}
C {devices/lab_pin.sym} 2820 400 2 0 {name=l32 lab=vdd}
T {half unit mirror} 2840 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNA l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 2 0 {name=l33 lab=vbn}
C {devices/lab_pin.sym} -20 800 0 0 {name=l34 lab=vbn}
C {devices/lab_pin.sym} 20 830 2 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 800 2 0 {name=l36 lab=vss}
T {gm tracks 1/RB} 40 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=MNB l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 770 2 0 {name=l37 lab=vbp}
C {devices/lab_pin.sym} 680 800 0 0 {name=l38 lab=vbn}
C {devices/lab_pin.sym} 720 830 2 0 {name=l39 lab=rs}
C {devices/lab_pin.sym} 720 800 2 0 {name=l40 lab=vss}
T {K = 4} 740 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 800 0 0 {name=RB w=2e-6 l=44e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 770 3 0 {name=l41 lab=rs}
C {devices/lab_pin.sym} 1400 830 1 0 {name=l42 lab=vss}
T {sets I_B, 5.7 kOhm} 1440 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 800 0 0 {name=CBP model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 770 3 0 {name=l43 lab=vbp}
C {devices/lab_pin.sym} 2100 830 1 0 {name=l44 lab=vdd}
T {vbp decoupling to vdd, 1.35 pF} 2140 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 800 0 0 {name=MPS l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 770 2 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 2780 800 0 0 {name=l46 lab=vbp}
C {devices/lab_pin.sym} 2820 830 2 0 {name=l47 lab=st}
C {devices/lab_pin.sym} 2820 800 2 0 {name=l48 lab=vdd}
T {senses bias current, I_B/10} 2840 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNS l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 2 0 {name=l49 lab=st}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l50 lab=eni}
C {devices/lab_pin.sym} 20 1230 2 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l52 lab=vss}
T {weak sink, well below MPS} 40 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1200 0 0 {name=MPSO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1170 2 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l54 lab=eni}
C {devices/lab_pin.sym} 720 1230 2 0 {name=l55 lab=st}
C {devices/lab_pin.sym} 720 1200 2 0 {name=l56 lab=vdd}
T {start-up off while disabled} 740 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MPST l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1170 2 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l58 lab=st}
C {devices/lab_pin.sym} 1420 1230 2 0 {name=l59 lab=vbn}
C {devices/lab_pin.sym} 1420 1200 2 0 {name=l60 lab=vdd}
T {kicks vbn out of its zero state} 1440 1030 0 0 0.2 0.2 {}
T {off state} 2100 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1200 0 0 {name=MPOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1170 2 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l62 lab=eni}
C {devices/lab_pin.sym} 2820 1230 2 0 {name=l63 lab=vbp}
C {devices/lab_pin.sym} 2820 1200 2 0 {name=l64 lab=vdd}
T {vbp to vdd when disabled} 2840 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MNOFFN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 2 0 {name=l65 lab=vbn}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l66 lab=off}
C {devices/lab_pin.sym} 20 1630 2 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 1600 2 0 {name=l68 lab=vss}
T {vbn to vss when disabled} 40 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1600 0 0 {name=MNOFFC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 1570 2 0 {name=l69 lab=vcg}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l70 lab=off}
C {devices/lab_pin.sym} 720 1630 2 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 720 1600 2 0 {name=l72 lab=vss}
T {vcg to vss when disabled} 740 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1600 0 0 {name=MNOFFE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1570 2 0 {name=l73 lab=e}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l74 lab=off}
C {devices/lab_pin.sym} 1420 1630 2 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1420 1600 2 0 {name=l76 lab=vss}
T {amplifier off when disabled} 1440 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1600 0 0 {name=MNOFFD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1570 2 0 {name=l77 lab=da}
C {devices/lab_pin.sym} 2080 1600 0 0 {name=l78 lab=off}
C {devices/lab_pin.sym} 2120 1630 2 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2120 1600 2 0 {name=l80 lab=vss}
T {amplifier off when disabled} 2140 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1600 0 0 {name=MNOFFS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1570 2 0 {name=l81 lab=vbs}
C {devices/lab_pin.sym} 2780 1600 0 0 {name=l82 lab=off}
C {devices/lab_pin.sym} 2820 1630 2 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 2820 1600 2 0 {name=l84 lab=vss}
T {sinks off when disabled} 2840 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MPOFFT l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 2 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l86 lab=eni}
C {devices/lab_pin.sym} 20 2030 2 0 {name=l87 lab=vbt}
C {devices/lab_pin.sym} 20 2000 2 0 {name=l88 lab=vdd}
T {tails off when disabled} 40 1830 0 0 0.2 0.2 {}
T {sink and tail lines} 700 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2000 0 0 {name=MPSB l=4u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1970 2 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=l90 lab=vbp}
C {devices/lab_pin.sym} 1420 2030 2 0 {name=l91 lab=vbs}
C {devices/lab_pin.sym} 1420 2000 2 0 {name=l92 lab=vdd}
T {half unit into MSD sets vbs} 1440 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2000 0 0 {name=MSD l=10u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1970 2 0 {name=l93 lab=vbs}
C {devices/lab_pin.sym} 2080 2000 0 0 {name=l94 lab=vbs}
C {devices/lab_pin.sym} 2120 2030 2 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2120 2000 2 0 {name=l96 lab=vss}
T {the sinks' geometry at their density, 0.5 units} 2140 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2000 0 0 {name=MNT l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1970 2 0 {name=l97 lab=vbt}
C {devices/lab_pin.sym} 2780 2000 0 0 {name=l98 lab=vbn}
C {devices/lab_pin.sym} 2820 2030 2 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 2820 2000 2 0 {name=l100 lab=vss}
T {half unit from vbn into MPT2} 2840 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MPT2 l=4u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 2 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l102 lab=vbt}
C {devices/lab_pin.sym} 20 2430 2 0 {name=l103 lab=vbt}
C {devices/lab_pin.sym} 20 2400 2 0 {name=l104 lab=vdd}
T {vbt at a quarter of vbp's density, so the tails keep saturation at
1.08 V} 40 2230 0 0 0.2 0.2 {}
T {cascode line} 700 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2400 0 0 {name=MPV l=2.5u w=19u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 2370 2 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1380 2400 0 0 {name=l106 lab=vcp}
C {devices/lab_pin.sym} 1420 2430 2 0 {name=l107 lab=vcp}
C {devices/lab_pin.sym} 1420 2400 2 0 {name=l108 lab=vdd}
T {Vsg of a long PMOS at moderate density, less M4c's Vsg, sets M4's Vsd;
19 um, since M4c and M5c at 120 um have a lower Vsg that would lift M4's
Vsd and take room from z; it follows Vdsat4 closely enough to keep M4,
M4c and M5c saturated with a full-scale tone} 1440 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2400 0 0 {name=MNV l=4u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 2370 2 0 {name=l109 lab=vcp}
C {devices/lab_pin.sym} 2080 2400 0 0 {name=l110 lab=vbn}
C {devices/lab_pin.sym} 2120 2430 2 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2120 2400 2 0 {name=l112 lab=vss}
T {I_B into MPV; L of 4 um keeps its own supply dependence out of vcp} 2140 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 2400 0 0 {name=CCP model=cap_cmim w=82e-6 l=82e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 2370 3 0 {name=l113 lab=vcp}
C {devices/lab_pin.sym} 2800 2430 1 0 {name=l114 lab=vdd}
T {decoupling to vdd, 10 pF: signal on the cascodes couples into vcp} 2840 2230 0 0 0.2 0.2 {}
T {replica input stage at vref} 0 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2800 0 0 {name=MSR l=10u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 2770 2 0 {name=l115 lab=x}
C {devices/lab_pin.sym} 680 2800 0 0 {name=l116 lab=vbs}
C {devices/lab_pin.sym} 720 2830 2 0 {name=l117 lab=vss}
C {devices/lab_pin.sym} 720 2800 2 0 {name=l118 lab=vss}
T {replica input stage: same devices as current_sensor} 740 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2800 0 0 {name=M1R l=0.5u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 2770 2 0 {name=l119 lab=dr}
C {devices/lab_pin.sym} 1380 2800 0 0 {name=l120 lab=vor}
C {devices/lab_pin.sym} 1420 2830 2 0 {name=l121 lab=x}
C {devices/lab_pin.sym} 1420 2800 2 0 {name=l122 lab=vss}
T {same as M1} 1440 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2800 0 0 {name=MPR l=1.25u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 2770 2 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 2080 2800 0 0 {name=l124 lab=dr}
C {devices/lab_pin.sym} 2120 2830 2 0 {name=l125 lab=dr}
C {devices/lab_pin.sym} 2120 2800 2 0 {name=l126 lab=vdd}
T {same device as M4, so M1R's drain sits at the mirror's diode level, as
in the stages} 2140 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2800 0 0 {name=MTR l=4u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 2770 2 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 2780 2800 0 0 {name=l128 lab=vbt}
C {devices/lab_pin.sym} 2820 2830 2 0 {name=l129 lab=tr}
C {devices/lab_pin.sym} 2820 2800 2 0 {name=l130 lab=vdd}
T {same as MT} 2840 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=MPAR l=2u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3170 2 0 {name=l131 lab=tr}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l132 lab=x}
C {devices/lab_pin.sym} 20 3230 2 0 {name=l133 lab=vor}
C {devices/lab_pin.sym} 20 3200 2 0 {name=l134 lab=vdd}
T {same as MPA} 40 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3200 0 0 {name=MPBR l=2u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 3170 2 0 {name=l135 lab=tr}
C {devices/lab_pin.sym} 680 3200 0 0 {name=l136 lab=vcgr}
C {devices/lab_pin.sym} 720 3230 2 0 {name=l137 lab=dmr}
C {devices/lab_pin.sym} 720 3200 2 0 {name=l138 lab=vdd}
T {same as MPB, its gate vcgr joins vcg in cumlad so that the loop can be
opened} 740 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3200 0 0 {name=MNBR l=6u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 3170 2 0 {name=l139 lab=dmr}
C {devices/lab_pin.sym} 1380 3200 0 0 {name=l140 lab=dmr}
C {devices/lab_pin.sym} 1420 3230 2 0 {name=l141 lab=vss}
C {devices/lab_pin.sym} 1420 3200 2 0 {name=l142 lab=vss}
T {same as MNB} 1440 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3200 0 0 {name=MNAR l=6u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 3170 2 0 {name=l143 lab=vor}
C {devices/lab_pin.sym} 2080 3200 0 0 {name=l144 lab=dmr}
C {devices/lab_pin.sym} 2120 3230 2 0 {name=l145 lab=vss}
C {devices/lab_pin.sym} 2120 3200 2 0 {name=l146 lab=vss}
T {same as MNA} 2140 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 3200 0 0 {name=RCR w=2e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2800 3170 3 0 {name=l147 lab=vor}
C {devices/lab_pin.sym} 2800 3230 1 0 {name=l148 lab=vcr}
T {same as RC} 2840 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3600 0 0 {name=CCR model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3570 3 0 {name=l149 lab=vcr}
C {devices/lab_pin.sym} 0 3630 1 0 {name=l150 lab=vss}
T {same as CC} 40 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3600 0 0 {name=MOFFR l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 3570 2 0 {name=l151 lab=vor}
C {devices/lab_pin.sym} 680 3600 0 0 {name=l152 lab=off}
C {devices/lab_pin.sym} 720 3630 2 0 {name=l153 lab=vss}
C {devices/lab_pin.sym} 720 3600 2 0 {name=l154 lab=vss}
T {same as MOFF} 740 3430 0 0 0.2 0.2 {}
T {error amplifier} 1400 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3600 0 0 {name=MPT l=4u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 3570 2 0 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 2080 3600 0 0 {name=l156 lab=vbt}
C {devices/lab_pin.sym} 2120 3630 2 0 {name=l157 lab=t}
C {devices/lab_pin.sym} 2120 3600 2 0 {name=l158 lab=vdd}
T {half unit tail from vbt, so it keeps saturation at 1.08 V and 85 C} 2140 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 3600 0 0 {name=MPA l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 3570 2 0 {name=l159 lab=sa}
C {devices/lab_pin.sym} 2780 3600 0 0 {name=l160 lab=x}
C {devices/lab_pin.sym} 2820 3630 2 0 {name=l161 lab=da}
C {devices/lab_pin.sym} 2820 3600 2 0 {name=l162 lab=vdd}
T {compares the replica's input x with vref; W*L of 80 um2 for 0.35 mV of
pair sigma, low density keeps the tail clear of vdd} 2840 3430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4000 0 0 {name=MPB l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3970 2 0 {name=l163 lab=sb}
C {devices/lab_pin.sym} -20 4000 0 0 {name=l164 lab=vref}
C {devices/lab_pin.sym} 20 4030 2 0 {name=l165 lab=e}
C {devices/lab_pin.sym} 20 4000 2 0 {name=l166 lab=vdd}
T {matches MPA} 40 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 4000 0 0 {name=RDA w=2e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 3970 3 0 {name=l167 lab=t}
C {devices/lab_pin.sym} 700 4030 1 0 {name=l168 lab=sa}
T {light degeneration, 2.6 kOhm} 740 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 4000 0 0 {name=RDB w=2e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 3970 3 0 {name=l169 lab=t}
C {devices/lab_pin.sym} 1400 4030 1 0 {name=l170 lab=sb}
T {light degeneration, 2.6 kOhm} 1440 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 4000 0 0 {name=MNLA l=8u w=22u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 3970 2 0 {name=l171 lab=da}
C {devices/lab_pin.sym} 2080 4000 0 0 {name=l172 lab=da}
C {devices/lab_pin.sym} 2120 4030 2 0 {name=l173 lab=vss}
C {devices/lab_pin.sym} 2120 4000 2 0 {name=l174 lab=vss}
T {W*L of 176 um2 for 0.42 mV of pair sigma; W/L of 2.75 at a quarter of
MNG's current matches MNG's density, so e sits at da in balance} 2140 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 4000 0 0 {name=MNLB l=8u w=22u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 3970 2 0 {name=l175 lab=e}
C {devices/lab_pin.sym} 2780 4000 0 0 {name=l176 lab=da}
C {devices/lab_pin.sym} 2820 4030 2 0 {name=l177 lab=vss}
C {devices/lab_pin.sym} 2820 4000 2 0 {name=l178 lab=vss}
T {matches MNLA} 2840 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4400 0 0 {name=MPL l=4u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 4370 2 0 {name=l179 lab=vdd}
C {devices/lab_pin.sym} -20 4400 0 0 {name=l180 lab=vbp}
C {devices/lab_pin.sym} 20 4430 2 0 {name=l181 lab=vcg}
C {devices/lab_pin.sym} 20 4400 2 0 {name=l182 lab=vdd}
T {unit load} 40 4230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 4400 0 0 {name=MNG l=5u w=55u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 4370 2 0 {name=l183 lab=vcg}
C {devices/lab_pin.sym} 680 4400 0 0 {name=l184 lab=e}
C {devices/lab_pin.sym} 720 4430 2 0 {name=l185 lab=vss}
C {devices/lab_pin.sym} 720 4400 2 0 {name=l186 lab=vss}
T {half the density of the first cut, so with vcg at vref it keeps 70 mV
over Vdsat at the fast hot corners} 740 4230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 4400 0 0 {name=RZ w=2e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 4370 3 0 {name=l187 lab=e}
C {devices/lab_pin.sym} 1400 4430 1 0 {name=l188 lab=ez}
T {cancels the right-half-plane zero} 1440 4230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 4400 0 0 {name=CC model=cap_cmim w=82e-6 l=82e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 4370 3 0 {name=l189 lab=ez}
C {devices/lab_pin.sym} 2100 4430 1 0 {name=l190 lab=vcg}
T {Miller, 10 pF, UGF 1.0 to 1.7 MHz} 2140 4230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 4400 0 0 {name=CVCG model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 4370 3 0 {name=l191 lab=vcg}
C {devices/lab_pin.sym} 2800 4430 1 0 {name=l192 lab=vss}
T {vcg decoupling, 4 pF} 2840 4230 0 0 0.2 0.2 {}
T {regulation detector} 0 4690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 4800 0 0 {name=MDQ l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 4770 2 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 680 4800 0 0 {name=l194 lab=q}
C {devices/lab_pin.sym} 720 4830 2 0 {name=l195 lab=q}
C {devices/lab_pin.sym} 720 4800 2 0 {name=l196 lab=vdd}
T {carries the detector's current into MDR} 740 4630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 4800 0 0 {name=MDM l=6u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 4770 2 0 {name=l197 lab=q}
C {devices/lab_pin.sym} 1380 4800 0 0 {name=l198 lab=dmr}
C {devices/lab_pin.sym} 1420 4830 2 0 {name=l199 lab=sense}
C {devices/lab_pin.sym} 1420 4800 2 0 {name=l200 lab=vss}
T {regulation detector: conducts once dmr, the replica OTA's mirror node,
nears its level, that is once x follows vcg} 1440 4630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 4800 0 0 {name=MDN l=5u w=22u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 4770 2 0 {name=l201 lab=sense}
C {devices/lab_pin.sym} 2080 4800 0 0 {name=l202 lab=e}
C {devices/lab_pin.sym} 2120 4830 2 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 2120 4800 2 0 {name=l204 lab=vss}
T {conducts once e is high enough for MNG to carry MPL's current, that is
once x has reached vref} 2140 4630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 4800 0 0 {name=MDR l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 4770 2 0 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 2780 4800 0 0 {name=l206 lab=q}
C {devices/lab_pin.sym} 2820 4830 2 0 {name=l207 lab=regulated}
C {devices/lab_pin.sym} 2820 4800 2 0 {name=l208 lab=vdd}
T {mirrors it into regulated} 2840 4630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5200 0 0 {name=MDS l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 5170 2 0 {name=l209 lab=regulated}
C {devices/lab_pin.sym} -20 5200 0 0 {name=l210 lab=vbn}
C {devices/lab_pin.sym} 20 5230 2 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 20 5200 2 0 {name=l212 lab=vss}
T {0.1 units against the stack's 0.2 in regulation; holds regulated low
otherwise, and regulated starts low at power-up} 40 5030 0 0 0.2 0.2 {}
T {wire loads} 700 5090 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 5200 0 0 {name=C_wire_vcg m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 5170 3 0 {name=l213 lab=vcg}
C {devices/lab_pin.sym} 1400 5230 1 0 {name=l214 lab=vss}
C {devices/capa.sym} 2100 5200 0 0 {name=C_wire_vbp m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2100 5170 3 0 {name=l215 lab=vbp}
C {devices/lab_pin.sym} 2100 5230 1 0 {name=l216 lab=vss}
C {devices/capa.sym} 2800 5200 0 0 {name=C_wire_x m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2800 5170 3 0 {name=l217 lab=x}
C {devices/lab_pin.sym} 2800 5230 1 0 {name=l218 lab=vss}
C {devices/capa.sym} 0 5600 0 0 {name=C_wire_vor m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 5570 3 0 {name=l219 lab=vor}
C {devices/lab_pin.sym} 0 5630 1 0 {name=l220 lab=vss}
C {devices/capa.sym} 700 5600 0 0 {name=C_wire_e m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 700 5570 3 0 {name=l221 lab=e}
C {devices/lab_pin.sym} 700 5630 1 0 {name=l222 lab=vss}
T {estimated wire loads} 740 5430 0 0 0.2 0.2 {}
