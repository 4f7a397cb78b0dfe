* loop gains by Tian's method: input sensor (bus and inner loads), follower, vcg replica loop
.include benches/load.spice
.param vref=0.27

vdd vdd 0 {vdd}
ven en 0 {vdd}
vrefsrc vrefbus 0 {vref}
rref vrefbus vref 1k

* bias cell, its replica loop opened between vcg (driver) and vcgr
xbias vdd 0 vref en vbp vcg off vcgr vcp bias
vxr vcgr vcg dc 0 ac 0
ixr 0 vcgr dc 0 ac 0

* the other four cdba's gates on vcg and vbp: 16 M1-sized gates and about 20 I_B sources
.subckt gate_loads vdd vss vcg vbp
xm1 dn1 vcg vin vss sg13_lv_nmos w=100u l=1u ng=20 m=16
xmb dp vbp vdd vdd sg13_lv_pmos w=25u l=4u ng=5 m=20
vdn dn1 vss 0.45
vdp dp vss 0.45
vin vin vss {vref}
.ends gate_loads
xloads vdd 0 vcg vbp gate_loads

* cdba1's inputs: p1 on the bus, n1 fed from w1 and w2 through 9 and 12 kOhm
xsp vdd 0 p1 yp gp vcg vbp off current_sensor
vxp gp yp dc 0 ac 0
ixp 0 gp dc 0 ac 0
ibus vrefbus p1 dc 0
rbus p1 vrefbus 1meg
cbus p1 vrefbus 2p

xsn vdd 0 n1 yn gn vcg vbp off current_sensor
vxn gn yn dc 0 ac 0
ixn 0 gn dc 0 ac 0
vw1 w1 0 {vref}
vw2 w2 0 {vref}
xr1t w1 n1 0 rppd w=2u l=69.38u b=0 m=1
xr21 w2 n1 0 rppd w=2u l=92.59u b=0 m=1

* the subtractor loads both y nodes; z is held near its level
xsub vdd 0 yp yn vcg vcp zs subtractor
vzs zs 0 0.6

* cdba5's follower with its loads: 20 kOhm into n4 and n5, and the sampling switch into 2 pF
xfol vdd 0 z w f g vbp off follower
vxf g f dc 0 ac 0
ixf 0 g dc 0 ac 0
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
print v(vcg) v(yp) v(yn) v(f) v(w) v(z)

* sensor on the bus
alter vxp ac = 1
ac dec 40 10k 2g
let va = v(yp)
let vb = v(gp)
alter vxp ac = 0
alter ixp ac = 1
ac dec 40 10k 2g
let ix = i(vxp)
wrdata stab_bus.txt ac1.va ac1.vb ix
alter ixp ac = 0

* sensor on an inner input
alter vxn ac = 1
ac dec 40 10k 2g
let va = v(yn)
let vb = v(gn)
alter vxn ac = 0
alter ixn ac = 1
ac dec 40 10k 2g
let ix = i(vxn)
wrdata stab_inner.txt ac3.va ac3.vb ix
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
wrdata stab_follower.txt ac5.va ac5.vb ix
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
wrdata stab_replica.txt ac7.va ac7.vb ix
.endc
.end
