* cdba input impedance at p and n, in the place of cdba5
.include cells/cdba.spice
.param vref=0.25

vdd vdd 0 {vdd}
ven en 0 {vdd}
vrefsrc vrefbus 0 {vref}
rref vrefbus vref 1k
xbias vdd 0 vref en vbp vcg off vcg vcp vbs vbt regulated bias

* w4 stands in as a low-impedance source at vref; ammeters give each sensor's own current
vw4 w4 0 {vref}
xr45 w4 pr 0 rppd w=2u l=139.02u b=0 m=1
vsp pr p 0
xr5t w nr 0 rppd w=2u l=154.5u b=0 m=1
vsn nr n 0
xr54 w n4 0 rppd w=2u l=154.5u b=0 m=1
vn4 n4 0 {vref}

xdut vdd 0 p n z w vcg vcp vbp off vbs vbt cdba
xcz z 0 cap_cmim w=40.66u l=40.66u m=1

ip 0 p dc 0 ac 1
in 0 n dc 0 ac 0

.control
op
let p_mv = 1000 * (v(p) - v(vref))
let n_mv = 1000 * (v(n) - v(vref))
print p_mv n_mv

* p driven
ac lin 20 100k 2meg
let zp = v(p) / (1 + i(vsp))
let rin_p_ohm = real(zp[0])
let zin_p_2mhz_ohm = abs(zp[19])
let lin_p_uh = 1e6 * imag(zp[19]) / (2 * pi * 2e6)
print rin_p_ohm zin_p_2mhz_ohm lin_p_uh

* n driven
alter ip ac = 0
alter in ac = 1
ac lin 20 100k 2meg
let zn = v(n) / (1 + i(vsn))
let rin_n_ohm = real(zn[0])
let zin_n_2mhz_ohm = abs(zn[19])
let lin_n_uh = 1e6 * imag(zn[19]) / (2 * pi * 2e6)
print rin_n_ohm zin_n_2mhz_ohm lin_n_uh
.endc
.end
