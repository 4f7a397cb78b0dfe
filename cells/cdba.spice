* cdba: two input sensors, the subtractor and the follower
* y and the shunt gate, f and M7's gate, are joined here so that the stab bench can open each loop
.subckt cdba vdd vss p n z w vcg vcp vbp off
xsensp vdd vss p yp yp vcg vbp off current_sensor
xsensn vdd vss n yn yn vcg vbp off current_sensor
xsub vdd vss yp yn vcg vcp z subtractor
xfol vdd vss z w f f vbp off follower
.ends cdba
