* cumlad: five cdba in a leapfrog ladder, one bias cell
* node scaling keeps every w within vref +- 80 mV at full scale: the resistors leaving w_j are
* k_j * 20 kOhm and z_j's capacitor is C_j / k_j, with k = 0.45, 0.6, 0.75, 0.9, 1
.subckt cumlad vdd vss vref en iin out
xbias vdd vss vref en vbp vcg off vcg vcp vbs vbt regulated bias

* the bus reaches cdba1 only once the bias cell's replica input stage regulates
xin vdd vss en off vbp iin p1 regulated bus_switch

* ladder: p input, n input, z, w
x1 vdd vss p1 n1 z1 w1 vcg vcp vbp off vbs vbt cdba
x2 vdd vss p2 n2 z2 w2 vcg vcp vbp off vbs vbt cdba
x3 vdd vss p3 n3 z3 w3 vcg vcp vbp off vbs vbt cdba
x4 vdd vss p4 n4 z4 w4 vcg vcp vbp off vbs vbt cdba
x5 vdd vss p5 n5 z5 out vcg vcp vbp off vbs vbt cdba

* rppd 2 um wide: l = (R - 35 Ohm) / 129.22 Ohm/um at tt
* w1, 9 kOhm: source termination and into cdba2
xr1t w1 n1 vss rppd w=2u l=69.38u b=0 m=1
xr12 w1 p2 vss rppd w=2u l=69.38u b=0 m=1
* w2, 12 kOhm
xr21 w2 n1 vss rppd w=2u l=92.59u b=0 m=1
xr23 w2 p3 vss rppd w=2u l=92.59u b=0 m=1
* w3, 15 kOhm
xr32 w3 n2 vss rppd w=2u l=115.81u b=0 m=1
xr34 w3 p4 vss rppd w=2u l=115.81u b=0 m=1
* w4, 18 kOhm
xr43 w4 n3 vss rppd w=2u l=139.02u b=0 m=1
xr45 w4 p5 vss rppd w=2u l=139.02u b=0 m=1
* w5, 20 kOhm: into cdba4 and load termination
xr54 out n4 vss rppd w=2u l=154.5u b=0 m=1
xr5t out n5 vss rppd w=2u l=154.5u b=0 m=1

* z capacitors, top plate toward z, sized by model/centre.py from the block bench at tt and scaled against the
* transistors' corner on the extraction, for 1.981 MHz at tt: the geometric middle of the crossing grid's spread
* no series resistor: the follower's gain rises by about 2% toward 2 MHz, which already gives the lead
xc1 z1 vss cap_cmim w=60.86u l=60.86u m=1
xc2 z2 vss cap_cmim w=85.28u l=85.28u m=1
xc3 z3 vss cap_cmim w=84.81u l=84.81u m=1
xc4 z4 vss cap_cmim w=69.63u l=69.63u m=1
xc5 z5 vss cap_cmim w=40.81u l=40.81u m=1

* estimated wire loads: w runs to two inputs, about 150 um of Metal2
cwire_w1 w1 vss 20f
cwire_w2 w2 vss 20f
cwire_w3 w3 vss 20f
cwire_w4 w4 vss 20f
cwire_w5 out vss 20f
cwire_p1 p1 vss 10f
cwire_n1 n1 vss 10f
cwire_p2 p2 vss 10f
cwire_n2 n2 vss 10f
cwire_p3 p3 vss 10f
cwire_n3 n3 vss 10f
cwire_p4 p4 vss 10f
cwire_n4 n4 vss 10f
cwire_p5 p5 vss 10f
cwire_n5 n5 vss 10f
cwire_vcg vcg vss 100f
cwire_vbp vbp vss 100f
cwire_vcp vcp vss 100f
cwire_vbs vbs vss 100f
cwire_vbt vbt vss 100f
.ends cumlad
