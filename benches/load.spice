* sampling load of the ADC: a kit MOS switch into 2 pF
.subckt sample_load in gate vss
xsw in gate hold vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
chold hold vss 2p
.ends sample_load

* the same switch clocked through a kit inverter
.subckt sample_clocked in clock vdd vss
xinv gate clock vdd vss sg13g2_inv_1
xsw in gate hold vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
chold hold vss 2p
.ends sample_clocked
