* loop gains by Tian's method on the extracted cdba: input sensor (bus at rest and at both signal peaks, inner input), follower, vcg replica loop
.include benches/load.spice
.param vref=0.25

vdd vdd 0 {vdd}
ven en 0 {vdd}
vrefsrc vrefbus 0 {vref}
rref vrefbus vref 1k

* bias cell, its replica loop opened between vcg (driver) and vcgr
xbias vdd 0 vref en vbp vcg off vcgr vcp vbs vbt regulated bias
vxr vcgr vcg dc 0 ac 0
ixr 0 vcgr dc 0 ac 0

* the other four cdba's gates: 8 reference inputs on vcg, 8 tails on vbt, 8 sinks on vbs, 4 followers on vbp
.subckt gate_loads vdd vss vcg vbp vbs vbt
xpb dp vcg tp vdd sg13_lv_pmos w=80u l=2u ng=16 m=8
xmt tp vbt vdd vdd sg13_lv_pmos w=60u l=4u ng=12 m=8
xms dn vbs vss vss sg13_lv_nmos w=100u l=10u ng=20 m=8
xmf df vbp vdd vdd sg13_lv_pmos w=30u l=4u ng=6 m=4
vdp dp vss 0.45
vdn dn vss {vref}
vdf df vss 0.8
.ends gate_loads
xloads vdd 0 vcg vbp vbs vbt gate_loads

* one extracted cdba, opened where each amplifier drives a gate: M1 of the p sensor (driven by vop), M1 of the
* n sensor (von) and M7 of the follower (f); benches/stab.py writes cdba_loops from the extraction
xdut vdd 0 p1 n1 z w vcg vcp vbp off vbs vbt vop gp von gn f g cdba_loops
vxp gp vop dc 0 ac 0
ixp 0 gp dc 0 ac 0
vxn gn von dc 0 ac 0
ixn 0 gn dc 0 ac 0
vxf g f dc 0 ac 0
ixf 0 g dc 0 ac 0

* p on the bus, as in cdba1; the control section sets the bus at rest and at each signal peak
ibus vrefbus p1 dc 0
rbus p1 vrefbus 1meg
cbus p1 vrefbus 2p

* n fed from w1 and w2 through 9 and 12 kOhm, as in cdba1
vw1 w1 0 {vref}
vw2 w2 0 {vref}
xr1t w1 n1 0 rppd w=2u l=69.38u b=0 m=1
xr21 w2 n1 0 rppd w=2u l=92.59u b=0 m=1

* w with cdba5's loads: 20 kOhm into n4 and n5, and the sampling switch into 2 pF
xr54 w n4 0 rppd w=2u l=154.5u b=0 m=1
xr5t w n5 0 rppd w=2u l=154.5u b=0 m=1
vn4 n4 0 {vref}
vn5 n5 0 {vref}
xload w vdd 0 sample_load

* z is held where w sits at vref, found by a sweep in the control section
vzset z 0 0.55

.control
set wr_singlescale
set wr_vecnames

* sweep z up through the point where w crosses vref; a servo's operating point can land on a false state
dc vzset 0.3 0.9 2m
let w_error = v(w) - v(vref)
meas dc z_set when w_error=0
alter vzset dc = $&z_set
op
print v(vcg) v(p1) v(n1) v(vop) v(von) v(f) v(w) v(z)

* sensor on the bus, at rest
alter vxp ac = 1
ac dec 40 10k 2g
let va = v(vop)
let vb = v(gp)
alter vxp ac = 0
alter ixp ac = 1
ac dec 40 10k 2g
let ix = i(vxp)
wrdata stab_bus.txt ac1.va ac1.vb ix
alter ixp ac = 0

* sensor on the bus, 7.5 uA in
alter ibus dc = 7.5u
alter vxp ac = 1
ac dec 40 10k 2g
let va = v(vop)
let vb = v(gp)
alter vxp ac = 0
alter ixp ac = 1
ac dec 40 10k 2g
let ix = i(vxp)
wrdata stab_bus_high.txt ac3.va ac3.vb ix
alter ixp ac = 0

* sensor on the bus, 7.5 uA out
alter ibus dc = -7.5u
alter vxp ac = 1
ac dec 40 10k 2g
let va = v(vop)
let vb = v(gp)
alter vxp ac = 0
alter ixp ac = 1
ac dec 40 10k 2g
let ix = i(vxp)
wrdata stab_bus_low.txt ac5.va ac5.vb ix
alter ixp ac = 0
alter ibus dc = 0

* sensor on an inner input
alter vxn ac = 1
ac dec 40 10k 2g
let va = v(von)
let vb = v(gn)
alter vxn ac = 0
alter ixn ac = 1
ac dec 40 10k 2g
let ix = i(vxn)
wrdata stab_inner.txt ac7.va ac7.vb ix
alter ixn ac = 0

* follower
alter vxf ac = 1
ac dec 40 10k 2g
let va = v(f)
let vb = v(g)
alter vxf ac = 0
alter ixf ac = 1
ac dec 40 10k 2g
let ix = i(vxf)
wrdata stab_follower.txt ac9.va ac9.vb ix
alter ixf ac = 0

* vcg replica loop
alter vxr ac = 1
ac dec 40 100 2g
let va = v(vcg)
let vb = v(vcgr)
alter vxr ac = 0
alter ixr ac = 1
ac dec 40 100 2g
let ix = i(vxr)
wrdata stab_replica.txt ac11.va ac11.vb ix
.endc
.end
