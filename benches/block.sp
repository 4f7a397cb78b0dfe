* cdba parameters for the error budget and the model, z held at its level
.include cells/cdba.spice
.param vref=0.25

vdd vdd 0 {vdd}
ven en 0 {vdd}
vrefsrc vrefbus 0 {vref}
rref vrefbus vref 1k
xbias vdd 0 vref en vbp vcg off vcg vcp vbs vbt regulated bias

* neighbours: a w at vref through 18 kOhm into p, the own w through 20 kOhm into n
vw4 w4 0 {vref}
xr45 w4 pr 0 rppd w=2u l=139.02u b=0 m=1
vsp pr p 0
vwt wt 0 {vref}
xr5t wt nr 0 rppd w=2u l=154.5u b=0 m=1
vsn nr n 0
xr54 w n4 0 rppd w=2u l=154.5u b=0 m=1
vn4 n4 0 {vref}
iw 0 w dc 0 ac 0

xdut vdd 0 p n z w vcg vcp vbp off vbs vbt cdba

* z is held where w sits at vref, found by a sweep in the control section
vzset zs 0 0.55
vz z zs dc 0 ac 0

* passives against their nominal values
vrt rt 0 1
xrt rt 0 0 rppd w=2u l=154.5u b=0 m=1
vct ct 0 dc 0 ac 0
xct ct 0 cap_cmim w=39.17u l=39.17u m=1

ip 0 p dc 0 ac 1
in 0 n dc 0 ac 0

.control
* sweep z up through the point where w crosses vref; a servo's operating point can land on a false state
dc vzset 0.3 0.9 2m
let w_error = v(w) - v(vref)
meas dc z_set when w_error=0
alter vzset dc = $&z_set
let z_low = z_set - 0.5
let z_high = z_set + 0.5
set z_low = $&z_low
set z_high = $&z_high
set z_mid = $&z_set
let z_minus = z_set - 0.05
let z_plus = z_set + 0.05
set z_minus = $&z_minus
set z_plus = $&z_plus
op
let w_mv = 1000 * (v(w) - v(vref))
let p_mv = 1000 * (v(p) - v(vref))
let n_mv = 1000 * (v(n) - v(vref))
let z_v = v(z)
let vref_v = v(vref)
let iz_offset_na = 1e9 * i(vz)
let r_factor = 1 / (i(vrt) * -20e3)
print w_mv p_mv n_mv z_v vref_v iz_offset_na r_factor

* p path: z current per sensor current
ac lin 20 100k 2meg
let hp = i(vz) / (1 + i(vsp))
let beta_p = real(hp[0])
let tau_p_ns = 1e9 * tan(-cph(hp[19])) / (2 * pi * 2e6)
let mag_p = abs(hp[19]) / beta_p
let zp = v(p) / (1 + i(vsp))
let rin_p_ohm = real(zp[0])
let lin_p_uh = 1e6 * imag(zp[19]) / (2 * pi * 2e6)
print beta_p tau_p_ns mag_p rin_p_ohm lin_p_uh

* n path
alter ip ac = 0
alter in ac = 1
ac lin 20 100k 2meg
let hn = -i(vz) / (1 + i(vsn))
let beta_n = real(hn[0])
let tau_n_ns = 1e9 * tan(-cph(hn[19])) / (2 * pi * 2e6)
let mag_n = abs(hn[19]) / beta_n
let zn = v(n) / (1 + i(vsn))
let rin_n_ohm = real(zn[0])
let lin_n_uh = 1e6 * imag(zn[19]) / (2 * pi * 2e6)
print beta_n tau_n_ns mag_n rin_n_ohm lin_n_uh

* follower gain, z node admittance and the cap's factor
alter in ac = 0
alter vz ac = 1
alter vct ac = 1
ac lin 20 100k 2meg
let alpha = real(v(w)[0])
let yz = -i(vz)
let gz_us = 1e6 * real(yz[0])
let cpar_pf = 1e12 * imag(yz[19]) / (2 * pi * 2e6)
let c_factor = abs(i(vct)[0]) / (2 * pi * 1e5) / 2.3078e-12
let alpha_2mhz = abs(v(w)[19])
let alpha_phase_deg = 180 / pi * cph(v(w)[19])
print alpha gz_us cpar_pf c_factor alpha_2mhz alpha_phase_deg

* follower output impedance
alter vz ac = 0
alter vct ac = 0
alter iw ac = 1
ac lin 20 100k 2meg
let zw = v(w)
let rout_ohm = real(zw[0])
let lout_uh = 1e6 * imag(zw[19]) / (2 * pi * 2e6)
print rout_ohm lout_uh

* the same impedance up to 1 GHz: its inductance gives way to a resistance near 100 MHz
ac dec 10 10meg 1g
let rout_hf_ohm = vecmax(real(v(w)))
print rout_hf_ohm

* large-signal transfers for the model: each path over four times the largest full-scale current, then the follower
alter iw ac = 0
dc ip -60u 60u 0.5u
wrdata transfer_p.txt i(vz) i(vsp) v(p) v(vref)
dc in -60u 60u 0.5u
wrdata transfer_n.txt i(vz) i(vsn) v(n) v(vref)
dc vzset $z_low $z_high 2.5m
wrdata transfer_w.txt v(w) v(vref)
alter vzset dc = $z_mid
dc iw -200u 200u 1u
wrdata transfer_out.txt v(w) v(vref)

* each path's gain 50 mV either side of z's level, as z swings
alter vzset dc = $z_minus
alter ip ac = 1
alter in ac = 0
ac lin 3 100k 200k
let beta_p_z_minus = real(i(vz)[0] / (1 + i(vsp)[0]))
print beta_p_z_minus
alter ip ac = 0
alter in ac = 1
ac lin 3 100k 200k
let beta_n_z_minus = real(-i(vz)[0] / (1 + i(vsn)[0]))
print beta_n_z_minus
alter in ac = 0
alter vzset dc = $z_plus
alter ip ac = 1
alter in ac = 0
ac lin 3 100k 200k
let beta_p_z_plus = real(i(vz)[0] / (1 + i(vsp)[0]))
print beta_p_z_plus
alter ip ac = 0
alter in ac = 1
ac lin 3 100k 200k
let beta_n_z_plus = real(-i(vz)[0] / (1 + i(vsn)[0]))
print beta_n_z_plus
alter in ac = 0
alter vzset dc = $z_mid

* each path's delay and input inductance with 7.5 uA of DC in the path, either way
alter ip dc = -7.5u
alter ip ac = 1
alter in ac = 0
ac lin 20 100k 2meg
let hp = i(vz) / (1 + i(vsp))
let tau_p_ns_minus = 1e9 * tan(-cph(hp[19])) / (2 * pi * 2e6)
let zp = v(p) / (1 + i(vsp))
let lin_p_uh_minus = 1e6 * imag(zp[19]) / (2 * pi * 2e6)
print tau_p_ns_minus lin_p_uh_minus
alter ip dc = 0
alter in dc = -7.5u
alter ip ac = 0
alter in ac = 1
ac lin 20 100k 2meg
let hn = -i(vz) / (1 + i(vsn))
let tau_n_ns_minus = 1e9 * tan(-cph(hn[19])) / (2 * pi * 2e6)
let zn = v(n) / (1 + i(vsn))
let lin_n_uh_minus = 1e6 * imag(zn[19]) / (2 * pi * 2e6)
print tau_n_ns_minus lin_n_uh_minus
alter in dc = 0
alter in ac = 0
alter ip dc = 7.5u
alter ip ac = 1
alter in ac = 0
ac lin 20 100k 2meg
let hp = i(vz) / (1 + i(vsp))
let tau_p_ns_plus = 1e9 * tan(-cph(hp[19])) / (2 * pi * 2e6)
let zp = v(p) / (1 + i(vsp))
let lin_p_uh_plus = 1e6 * imag(zp[19]) / (2 * pi * 2e6)
print tau_p_ns_plus lin_p_uh_plus
alter ip dc = 0
alter in dc = 7.5u
alter ip ac = 0
alter in ac = 1
ac lin 20 100k 2meg
let hn = -i(vz) / (1 + i(vsn))
let tau_n_ns_plus = 1e9 * tan(-cph(hn[19])) / (2 * pi * 2e6)
let zn = v(n) / (1 + i(vsn))
let lin_n_uh_plus = 1e6 * imag(zn[19]) / (2 * pi * 2e6)
print tau_n_ns_plus lin_n_uh_plus
alter in dc = 0
alter in ac = 0
.endc
.end
