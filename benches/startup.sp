* bias cell, bus switch and cdba1 from a supply ramp of ramp_us, then an enable edge
.include cells/cdba.spice
.include benches/load.spice
.param vref=0.25
.param toff={ramp_us * 1u + 30u} ton={ramp_us * 1u + 50u}

vdd vdd 0 pwl(0 0 {ramp_us * 1u} {vdd})
vddc vddc vdd 0
ven en 0 pwl(0 0 {ramp_us * 1u} {vdd} {toff} {vdd} {toff + 10n} 0 {ton} 0 {ton + 10n} {vdd})
vrefsrc vrefbus 0 {vref}
rref vrefbus vrefr 1k
vpin vrefr vref 0

xbias vdd 0 vref en vbp vcg off vcg vcp vbs vbt regulated bias

* the other four cdba's gates: 8 reference inputs on vcg, 8 tails on vbt, 8 sinks on vbs, 4 followers on vbp
.subckt gate_loads vdd vss vcg vbp vbs vbt
xpb dp vcg tp vdd sg13_lv_pmos w=80u l=2u ng=16 m=8
xmt tp vbt vdd vdd sg13_lv_pmos w=60u l=4u ng=12 m=8
xms dn vbs vss vss sg13_lv_nmos w=100u l=10u ng=20 m=8
xmf df vbp vdd vdd sg13_lv_pmos w=30u l=4u ng=6 m=4
vdp dp vss 0.45
vdn dn vss {vref}
vdf df vss 0.45
.ends gate_loads
xloads vdd 0 vcg vbp vbs vbt gate_loads

* cdba1 with its bus behind the bus switch, its termination and the resistor into cdba2
ibus vrefbus bus dc 0
rbus bus vrefbus 1meg
cbus bus vrefbus 2p
xswitch vdd 0 en off vbp bus p regulated bus_switch
xdut vddc 0 p n z w vcg vcp vbp off vbs vbt cdba
xr1t w n 0 rppd w=2u l=69.38u b=0 m=1
xr12 w p2 0 rppd w=2u l=69.38u b=0 m=1
vp2 p2 0 {vref}
vw2 w2 0 {vref}
xr21 w2 n 0 rppd w=2u l=92.59u b=0 m=1
xcz z 0 cap_cmim w=60.65u l=60.65u m=1

* one I_B unit as a probe of the bias current
xsense sd vbp vdd vdd sg13_lv_pmos w=20u l=4u ng=4 m=1
vsense sd 0 0.45

* the operating point at zero supply does not converge at the cold corners without a path to ground at every node
.option rshunt=1e10
* the follower turns on regeneratively while M6 is still off (w, MCG, f and M7 close a positive loop until z
* lifts M6), and the step can collapse there with 'timestep too small'; a 5 ns limit carries it through
.tran 20n {ton + 30u} 0 5n

.control
set wr_singlescale
run
let ivref = i(vpin)
let excursion = v(bus) - v(vref)
let ib = i(vsense)
let icdba = -i(vddc)
wrdata startup.txt v(vdd) v(en) ivref excursion ib icdba
.endc
.end
