* cdba: two input sensors, the subtractor and the follower
* p's pass device drives z directly, n's drives the mirror's diode node m
* each amplifier's output and the gate that it drives (vo and M1's gate, f and M7's gate) are joined here
* so that the stab bench can open each loop
.subckt cdba vdd vss p n z w vcg vcp vbp off vbs vbt
xsensp vdd vss p z vop vop vbt vbs vcg off current_sensor
xsensn vdd vss n m von von vbt vbs vcg off current_sensor
xsub vdd vss m vcp z subtractor
xfol vdd vss z w f f vbp off follower
.ends cdba
