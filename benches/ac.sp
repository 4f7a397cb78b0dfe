* cumlad ac response, offset and input levels
.include cells/cdba.spice
.include cells/cumlad.spice
.include benches/load.spice
.param vref=0.25

vdd vdd 0 {vdd}
ven en 0 {vdd}
vrefsrc vrefbus 0 {vref}
rref vrefbus vref 1k

* bus: Norton source of 1 MOhm and 2 pF
ibus vrefbus iin dc 0 ac 1u
rbus iin vrefbus 1meg
cbus iin vrefbus 2p

xdut vdd 0 vref en iin out cumlad
xload out vdd 0 sample_load

.control
op
let offset_mv = 1000 * (v(out) - v(vref))
let p1_mv = 1000 * (v(iin) - v(vref))
let n1_mv = 1000 * (v(xdut.n1) - v(vref))
let p3_mv = 1000 * (v(xdut.p3) - v(vref))
let n3_mv = 1000 * (v(xdut.n3) - v(vref))
let vcg = v(xdut.vcg)
let vref_pin_ua = 1e6 * i(vrefsrc)
print offset_mv p1_mv n1_mv p3_mv n3_mv vcg vref_pin_ua
ac dec 40 10k 20meg
let zt = vm(out) / 1u
wrdata response.txt zt
.endc
.end
