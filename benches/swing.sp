* full-scale tones at 1.2 and 0.5 times the corner: headroom of the follower, the sensors and the mirror in every cdba
.include cells/cdba.spice
.include cells/cumlad.spice
.include benches/load.spice
.param vref=0.25

vdd vdd 0 {vdd}
vclkdd clkdd 0 {vdd}
ven en 0 {vdd}
vrefsrc vrefbus 0 {vref}
rref vrefbus vref 1k

* 15 uApp, at the frequency that each run below sets
ibus vrefbus iin dc 0 sin(0 7.5u 2.4meg)
rbus iin vrefbus 1meg
cbus iin vrefbus 2p

xdut vdd 0 vref en iin out cumlad
vclk clock 0 pulse(0 {vdd} 0 200p 200p 124.8n 250n)
xload out clock clkdd 0 sample_clocked

.control
save v(vdd) v(xdut.w1) v(xdut.x1.xfol_x) v(xdut.x1.f) @n.xdut.x1.xfol_xm6.nsg13_lv_nmos[vdss] @n.xdut.x1.xfol_xm7.nsg13_lv_nmos[vdss] @n.xdut.x1.xfol_xm9.nsg13_lv_pmos[vdss] @n.xdut.x1.xfol_xmcg.nsg13_lv_pmos[vdss] @n.xdut.x1.xfol_xms.nsg13_lv_nmos[vdss] v(xdut.w2) v(xdut.x2.xfol_x) v(xdut.x2.f) @n.xdut.x2.xfol_xm6.nsg13_lv_nmos[vdss] @n.xdut.x2.xfol_xm7.nsg13_lv_nmos[vdss] @n.xdut.x2.xfol_xm9.nsg13_lv_pmos[vdss] @n.xdut.x2.xfol_xmcg.nsg13_lv_pmos[vdss] @n.xdut.x2.xfol_xms.nsg13_lv_nmos[vdss] v(xdut.w3) v(xdut.x3.xfol_x) v(xdut.x3.f) @n.xdut.x3.xfol_xm6.nsg13_lv_nmos[vdss] @n.xdut.x3.xfol_xm7.nsg13_lv_nmos[vdss] @n.xdut.x3.xfol_xm9.nsg13_lv_pmos[vdss] @n.xdut.x3.xfol_xmcg.nsg13_lv_pmos[vdss] @n.xdut.x3.xfol_xms.nsg13_lv_nmos[vdss] v(xdut.w4) v(xdut.x4.xfol_x) v(xdut.x4.f) @n.xdut.x4.xfol_xm6.nsg13_lv_nmos[vdss] @n.xdut.x4.xfol_xm7.nsg13_lv_nmos[vdss] @n.xdut.x4.xfol_xm9.nsg13_lv_pmos[vdss] @n.xdut.x4.xfol_xmcg.nsg13_lv_pmos[vdss] @n.xdut.x4.xfol_xms.nsg13_lv_nmos[vdss] v(out) v(xdut.x5.xfol_x) v(xdut.x5.f) @n.xdut.x5.xfol_xm6.nsg13_lv_nmos[vdss] @n.xdut.x5.xfol_xm7.nsg13_lv_nmos[vdss] @n.xdut.x5.xfol_xm9.nsg13_lv_pmos[vdss] @n.xdut.x5.xfol_xmcg.nsg13_lv_pmos[vdss] @n.xdut.x5.xfol_xms.nsg13_lv_nmos[vdss]
save @n.xdut.x1.xsensp_xm1.nsg13_lv_nmos[vds] @n.xdut.x1.xsensp_xm1.nsg13_lv_nmos[vdss] @n.xdut.x1.xsensp_xms.nsg13_lv_nmos[vds] @n.xdut.x1.xsensp_xms.nsg13_lv_nmos[vdss] @n.xdut.x1.xsensn_xm1.nsg13_lv_nmos[vds] @n.xdut.x1.xsensn_xm1.nsg13_lv_nmos[vdss] @n.xdut.x1.xsensn_xms.nsg13_lv_nmos[vds] @n.xdut.x1.xsensn_xms.nsg13_lv_nmos[vdss] @n.xdut.x1.xsub_xm4.nsg13_lv_pmos[vds] @n.xdut.x1.xsub_xm4.nsg13_lv_pmos[vdss] @n.xdut.x1.xsub_xm4c.nsg13_lv_pmos[vds] @n.xdut.x1.xsub_xm4c.nsg13_lv_pmos[vdss] @n.xdut.x1.xsub_xm5.nsg13_lv_pmos[vds] @n.xdut.x1.xsub_xm5.nsg13_lv_pmos[vdss] @n.xdut.x1.xsub_xm5c.nsg13_lv_pmos[vds] @n.xdut.x1.xsub_xm5c.nsg13_lv_pmos[vdss] @n.xdut.x2.xsensp_xm1.nsg13_lv_nmos[vds] @n.xdut.x2.xsensp_xm1.nsg13_lv_nmos[vdss] @n.xdut.x2.xsensp_xms.nsg13_lv_nmos[vds] @n.xdut.x2.xsensp_xms.nsg13_lv_nmos[vdss] @n.xdut.x2.xsensn_xm1.nsg13_lv_nmos[vds] @n.xdut.x2.xsensn_xm1.nsg13_lv_nmos[vdss] @n.xdut.x2.xsensn_xms.nsg13_lv_nmos[vds] @n.xdut.x2.xsensn_xms.nsg13_lv_nmos[vdss] @n.xdut.x2.xsub_xm4.nsg13_lv_pmos[vds] @n.xdut.x2.xsub_xm4.nsg13_lv_pmos[vdss] @n.xdut.x2.xsub_xm4c.nsg13_lv_pmos[vds] @n.xdut.x2.xsub_xm4c.nsg13_lv_pmos[vdss] @n.xdut.x2.xsub_xm5.nsg13_lv_pmos[vds] @n.xdut.x2.xsub_xm5.nsg13_lv_pmos[vdss] @n.xdut.x2.xsub_xm5c.nsg13_lv_pmos[vds] @n.xdut.x2.xsub_xm5c.nsg13_lv_pmos[vdss] @n.xdut.x3.xsensp_xm1.nsg13_lv_nmos[vds] @n.xdut.x3.xsensp_xm1.nsg13_lv_nmos[vdss] @n.xdut.x3.xsensp_xms.nsg13_lv_nmos[vds] @n.xdut.x3.xsensp_xms.nsg13_lv_nmos[vdss] @n.xdut.x3.xsensn_xm1.nsg13_lv_nmos[vds] @n.xdut.x3.xsensn_xm1.nsg13_lv_nmos[vdss] @n.xdut.x3.xsensn_xms.nsg13_lv_nmos[vds] @n.xdut.x3.xsensn_xms.nsg13_lv_nmos[vdss] @n.xdut.x3.xsub_xm4.nsg13_lv_pmos[vds] @n.xdut.x3.xsub_xm4.nsg13_lv_pmos[vdss] @n.xdut.x3.xsub_xm4c.nsg13_lv_pmos[vds] @n.xdut.x3.xsub_xm4c.nsg13_lv_pmos[vdss] @n.xdut.x3.xsub_xm5.nsg13_lv_pmos[vds] @n.xdut.x3.xsub_xm5.nsg13_lv_pmos[vdss] @n.xdut.x3.xsub_xm5c.nsg13_lv_pmos[vds] @n.xdut.x3.xsub_xm5c.nsg13_lv_pmos[vdss] @n.xdut.x4.xsensp_xm1.nsg13_lv_nmos[vds] @n.xdut.x4.xsensp_xm1.nsg13_lv_nmos[vdss] @n.xdut.x4.xsensp_xms.nsg13_lv_nmos[vds] @n.xdut.x4.xsensp_xms.nsg13_lv_nmos[vdss] @n.xdut.x4.xsensn_xm1.nsg13_lv_nmos[vds] @n.xdut.x4.xsensn_xm1.nsg13_lv_nmos[vdss] @n.xdut.x4.xsensn_xms.nsg13_lv_nmos[vds] @n.xdut.x4.xsensn_xms.nsg13_lv_nmos[vdss] @n.xdut.x4.xsub_xm4.nsg13_lv_pmos[vds] @n.xdut.x4.xsub_xm4.nsg13_lv_pmos[vdss] @n.xdut.x4.xsub_xm4c.nsg13_lv_pmos[vds] @n.xdut.x4.xsub_xm4c.nsg13_lv_pmos[vdss] @n.xdut.x4.xsub_xm5.nsg13_lv_pmos[vds] @n.xdut.x4.xsub_xm5.nsg13_lv_pmos[vdss] @n.xdut.x4.xsub_xm5c.nsg13_lv_pmos[vds] @n.xdut.x4.xsub_xm5c.nsg13_lv_pmos[vdss] @n.xdut.x5.xsensp_xm1.nsg13_lv_nmos[vds] @n.xdut.x5.xsensp_xm1.nsg13_lv_nmos[vdss] @n.xdut.x5.xsensp_xms.nsg13_lv_nmos[vds] @n.xdut.x5.xsensp_xms.nsg13_lv_nmos[vdss] @n.xdut.x5.xsensn_xm1.nsg13_lv_nmos[vds] @n.xdut.x5.xsensn_xm1.nsg13_lv_nmos[vdss] @n.xdut.x5.xsensn_xms.nsg13_lv_nmos[vds] @n.xdut.x5.xsensn_xms.nsg13_lv_nmos[vdss] @n.xdut.x5.xsub_xm4.nsg13_lv_pmos[vds] @n.xdut.x5.xsub_xm4.nsg13_lv_pmos[vdss] @n.xdut.x5.xsub_xm4c.nsg13_lv_pmos[vds] @n.xdut.x5.xsub_xm4c.nsg13_lv_pmos[vdss] @n.xdut.x5.xsub_xm5.nsg13_lv_pmos[vds] @n.xdut.x5.xsub_xm5.nsg13_lv_pmos[vdss] @n.xdut.x5.xsub_xm5c.nsg13_lv_pmos[vds] @n.xdut.x5.xsub_xm5c.nsg13_lv_pmos[vdss]
* input sensors and mirror, at 1 MHz (z5 carries the output's full swing while M1 of the p sensors carries
* its largest current) and at 2.4 MHz: M1 above each input, the sinks MS at vref, and M4, M4c, M5 and M5c
define least(a, b) (a + b - abs(a - b)) / 2
set m1_least = 1
set sink_least = 1
set mirror_least = 1
foreach tone 1meg 2.4meg
  alter @ibus[sin] = [ 0 7.5u $tone ]
  tran 1n 8u 6u
  let m1 = $m1_least
  let sink = $sink_least
  let mirror = $mirror_least
  let m1 = least(m1, vecmin(@n.xdut.x1.xsensp_xm1.nsg13_lv_nmos[vds] - @n.xdut.x1.xsensp_xm1.nsg13_lv_nmos[vdss]))
  let m1 = least(m1, vecmin(@n.xdut.x1.xsensn_xm1.nsg13_lv_nmos[vds] - @n.xdut.x1.xsensn_xm1.nsg13_lv_nmos[vdss]))
  let sink = least(sink, vecmin(@n.xdut.x1.xsensp_xms.nsg13_lv_nmos[vds] - @n.xdut.x1.xsensp_xms.nsg13_lv_nmos[vdss]))
  let sink = least(sink, vecmin(@n.xdut.x1.xsensn_xms.nsg13_lv_nmos[vds] - @n.xdut.x1.xsensn_xms.nsg13_lv_nmos[vdss]))
  let mirror = least(mirror, vecmin(@n.xdut.x1.xsub_xm4.nsg13_lv_pmos[vds] - @n.xdut.x1.xsub_xm4.nsg13_lv_pmos[vdss]))
  let mirror = least(mirror, vecmin(@n.xdut.x1.xsub_xm4c.nsg13_lv_pmos[vds] - @n.xdut.x1.xsub_xm4c.nsg13_lv_pmos[vdss]))
  let mirror = least(mirror, vecmin(@n.xdut.x1.xsub_xm5.nsg13_lv_pmos[vds] - @n.xdut.x1.xsub_xm5.nsg13_lv_pmos[vdss]))
  let mirror = least(mirror, vecmin(@n.xdut.x1.xsub_xm5c.nsg13_lv_pmos[vds] - @n.xdut.x1.xsub_xm5c.nsg13_lv_pmos[vdss]))
  let m1 = least(m1, vecmin(@n.xdut.x2.xsensp_xm1.nsg13_lv_nmos[vds] - @n.xdut.x2.xsensp_xm1.nsg13_lv_nmos[vdss]))
  let m1 = least(m1, vecmin(@n.xdut.x2.xsensn_xm1.nsg13_lv_nmos[vds] - @n.xdut.x2.xsensn_xm1.nsg13_lv_nmos[vdss]))
  let sink = least(sink, vecmin(@n.xdut.x2.xsensp_xms.nsg13_lv_nmos[vds] - @n.xdut.x2.xsensp_xms.nsg13_lv_nmos[vdss]))
  let sink = least(sink, vecmin(@n.xdut.x2.xsensn_xms.nsg13_lv_nmos[vds] - @n.xdut.x2.xsensn_xms.nsg13_lv_nmos[vdss]))
  let mirror = least(mirror, vecmin(@n.xdut.x2.xsub_xm4.nsg13_lv_pmos[vds] - @n.xdut.x2.xsub_xm4.nsg13_lv_pmos[vdss]))
  let mirror = least(mirror, vecmin(@n.xdut.x2.xsub_xm4c.nsg13_lv_pmos[vds] - @n.xdut.x2.xsub_xm4c.nsg13_lv_pmos[vdss]))
  let mirror = least(mirror, vecmin(@n.xdut.x2.xsub_xm5.nsg13_lv_pmos[vds] - @n.xdut.x2.xsub_xm5.nsg13_lv_pmos[vdss]))
  let mirror = least(mirror, vecmin(@n.xdut.x2.xsub_xm5c.nsg13_lv_pmos[vds] - @n.xdut.x2.xsub_xm5c.nsg13_lv_pmos[vdss]))
  let m1 = least(m1, vecmin(@n.xdut.x3.xsensp_xm1.nsg13_lv_nmos[vds] - @n.xdut.x3.xsensp_xm1.nsg13_lv_nmos[vdss]))
  let m1 = least(m1, vecmin(@n.xdut.x3.xsensn_xm1.nsg13_lv_nmos[vds] - @n.xdut.x3.xsensn_xm1.nsg13_lv_nmos[vdss]))
  let sink = least(sink, vecmin(@n.xdut.x3.xsensp_xms.nsg13_lv_nmos[vds] - @n.xdut.x3.xsensp_xms.nsg13_lv_nmos[vdss]))
  let sink = least(sink, vecmin(@n.xdut.x3.xsensn_xms.nsg13_lv_nmos[vds] - @n.xdut.x3.xsensn_xms.nsg13_lv_nmos[vdss]))
  let mirror = least(mirror, vecmin(@n.xdut.x3.xsub_xm4.nsg13_lv_pmos[vds] - @n.xdut.x3.xsub_xm4.nsg13_lv_pmos[vdss]))
  let mirror = least(mirror, vecmin(@n.xdut.x3.xsub_xm4c.nsg13_lv_pmos[vds] - @n.xdut.x3.xsub_xm4c.nsg13_lv_pmos[vdss]))
  let mirror = least(mirror, vecmin(@n.xdut.x3.xsub_xm5.nsg13_lv_pmos[vds] - @n.xdut.x3.xsub_xm5.nsg13_lv_pmos[vdss]))
  let mirror = least(mirror, vecmin(@n.xdut.x3.xsub_xm5c.nsg13_lv_pmos[vds] - @n.xdut.x3.xsub_xm5c.nsg13_lv_pmos[vdss]))
  let m1 = least(m1, vecmin(@n.xdut.x4.xsensp_xm1.nsg13_lv_nmos[vds] - @n.xdut.x4.xsensp_xm1.nsg13_lv_nmos[vdss]))
  let m1 = least(m1, vecmin(@n.xdut.x4.xsensn_xm1.nsg13_lv_nmos[vds] - @n.xdut.x4.xsensn_xm1.nsg13_lv_nmos[vdss]))
  let sink = least(sink, vecmin(@n.xdut.x4.xsensp_xms.nsg13_lv_nmos[vds] - @n.xdut.x4.xsensp_xms.nsg13_lv_nmos[vdss]))
  let sink = least(sink, vecmin(@n.xdut.x4.xsensn_xms.nsg13_lv_nmos[vds] - @n.xdut.x4.xsensn_xms.nsg13_lv_nmos[vdss]))
  let mirror = least(mirror, vecmin(@n.xdut.x4.xsub_xm4.nsg13_lv_pmos[vds] - @n.xdut.x4.xsub_xm4.nsg13_lv_pmos[vdss]))
  let mirror = least(mirror, vecmin(@n.xdut.x4.xsub_xm4c.nsg13_lv_pmos[vds] - @n.xdut.x4.xsub_xm4c.nsg13_lv_pmos[vdss]))
  let mirror = least(mirror, vecmin(@n.xdut.x4.xsub_xm5.nsg13_lv_pmos[vds] - @n.xdut.x4.xsub_xm5.nsg13_lv_pmos[vdss]))
  let mirror = least(mirror, vecmin(@n.xdut.x4.xsub_xm5c.nsg13_lv_pmos[vds] - @n.xdut.x4.xsub_xm5c.nsg13_lv_pmos[vdss]))
  let m1 = least(m1, vecmin(@n.xdut.x5.xsensp_xm1.nsg13_lv_nmos[vds] - @n.xdut.x5.xsensp_xm1.nsg13_lv_nmos[vdss]))
  let m1 = least(m1, vecmin(@n.xdut.x5.xsensn_xm1.nsg13_lv_nmos[vds] - @n.xdut.x5.xsensn_xm1.nsg13_lv_nmos[vdss]))
  let sink = least(sink, vecmin(@n.xdut.x5.xsensp_xms.nsg13_lv_nmos[vds] - @n.xdut.x5.xsensp_xms.nsg13_lv_nmos[vdss]))
  let sink = least(sink, vecmin(@n.xdut.x5.xsensn_xms.nsg13_lv_nmos[vds] - @n.xdut.x5.xsensn_xms.nsg13_lv_nmos[vdss]))
  let mirror = least(mirror, vecmin(@n.xdut.x5.xsub_xm4.nsg13_lv_pmos[vds] - @n.xdut.x5.xsub_xm4.nsg13_lv_pmos[vdss]))
  let mirror = least(mirror, vecmin(@n.xdut.x5.xsub_xm4c.nsg13_lv_pmos[vds] - @n.xdut.x5.xsub_xm4c.nsg13_lv_pmos[vdss]))
  let mirror = least(mirror, vecmin(@n.xdut.x5.xsub_xm5.nsg13_lv_pmos[vds] - @n.xdut.x5.xsub_xm5.nsg13_lv_pmos[vdss]))
  let mirror = least(mirror, vecmin(@n.xdut.x5.xsub_xm5c.nsg13_lv_pmos[vds] - @n.xdut.x5.xsub_xm5c.nsg13_lv_pmos[vdss]))
  set m1_least = "$&m1"
  set sink_least = "$&sink"
  set mirror_least = "$&mirror"
end
let sensor_m1_margin_mv = 1000 * m1
let sensor_ms_margin_mv = 1000 * sink
let mirror_margin_mv = 1000 * mirror

* the follower over the last tone, 2.4 MHz
* Vds - Vdsat of M6 (x - w), M7 (w), M9 (vdd - x), MCG (x - f) and MS (f) in every cdba, sample by sample
let m6_1 = vecmin(v(xdut.x1.xfol_x) - v(xdut.w1) - @n.xdut.x1.xfol_xm6.nsg13_lv_nmos[vdss])
let m7_1 = vecmin(v(xdut.w1) - @n.xdut.x1.xfol_xm7.nsg13_lv_nmos[vdss])
let m9_1 = vecmin(v(vdd) - v(xdut.x1.xfol_x) - @n.xdut.x1.xfol_xm9.nsg13_lv_pmos[vdss])
let mcg_1 = vecmin(v(xdut.x1.xfol_x) - v(xdut.x1.f) - @n.xdut.x1.xfol_xmcg.nsg13_lv_pmos[vdss])
let ms_1 = vecmin(v(xdut.x1.f) - @n.xdut.x1.xfol_xms.nsg13_lv_nmos[vdss])
let m6_2 = vecmin(v(xdut.x2.xfol_x) - v(xdut.w2) - @n.xdut.x2.xfol_xm6.nsg13_lv_nmos[vdss])
let m7_2 = vecmin(v(xdut.w2) - @n.xdut.x2.xfol_xm7.nsg13_lv_nmos[vdss])
let m9_2 = vecmin(v(vdd) - v(xdut.x2.xfol_x) - @n.xdut.x2.xfol_xm9.nsg13_lv_pmos[vdss])
let mcg_2 = vecmin(v(xdut.x2.xfol_x) - v(xdut.x2.f) - @n.xdut.x2.xfol_xmcg.nsg13_lv_pmos[vdss])
let ms_2 = vecmin(v(xdut.x2.f) - @n.xdut.x2.xfol_xms.nsg13_lv_nmos[vdss])
let m6_3 = vecmin(v(xdut.x3.xfol_x) - v(xdut.w3) - @n.xdut.x3.xfol_xm6.nsg13_lv_nmos[vdss])
let m7_3 = vecmin(v(xdut.w3) - @n.xdut.x3.xfol_xm7.nsg13_lv_nmos[vdss])
let m9_3 = vecmin(v(vdd) - v(xdut.x3.xfol_x) - @n.xdut.x3.xfol_xm9.nsg13_lv_pmos[vdss])
let mcg_3 = vecmin(v(xdut.x3.xfol_x) - v(xdut.x3.f) - @n.xdut.x3.xfol_xmcg.nsg13_lv_pmos[vdss])
let ms_3 = vecmin(v(xdut.x3.f) - @n.xdut.x3.xfol_xms.nsg13_lv_nmos[vdss])
let m6_4 = vecmin(v(xdut.x4.xfol_x) - v(xdut.w4) - @n.xdut.x4.xfol_xm6.nsg13_lv_nmos[vdss])
let m7_4 = vecmin(v(xdut.w4) - @n.xdut.x4.xfol_xm7.nsg13_lv_nmos[vdss])
let m9_4 = vecmin(v(vdd) - v(xdut.x4.xfol_x) - @n.xdut.x4.xfol_xm9.nsg13_lv_pmos[vdss])
let mcg_4 = vecmin(v(xdut.x4.xfol_x) - v(xdut.x4.f) - @n.xdut.x4.xfol_xmcg.nsg13_lv_pmos[vdss])
let ms_4 = vecmin(v(xdut.x4.f) - @n.xdut.x4.xfol_xms.nsg13_lv_nmos[vdss])
let m6_5 = vecmin(v(xdut.x5.xfol_x) - v(out) - @n.xdut.x5.xfol_xm6.nsg13_lv_nmos[vdss])
let m7_5 = vecmin(v(out) - @n.xdut.x5.xfol_xm7.nsg13_lv_nmos[vdss])
let m9_5 = vecmin(v(vdd) - v(xdut.x5.xfol_x) - @n.xdut.x5.xfol_xm9.nsg13_lv_pmos[vdss])
let mcg_5 = vecmin(v(xdut.x5.xfol_x) - v(xdut.x5.f) - @n.xdut.x5.xfol_xmcg.nsg13_lv_pmos[vdss])
let ms_5 = vecmin(v(xdut.x5.f) - @n.xdut.x5.xfol_xms.nsg13_lv_nmos[vdss])

* least over the five cdba; min(a, b) = (a + b - abs(a - b)) / 2
let m6 = m6_1
let m7 = m7_1
let m9 = m9_1
let mcg = mcg_1
let ms = ms_1
let m6 = (m6 + m6_2 - abs(m6 - m6_2)) / 2
let m7 = (m7 + m7_2 - abs(m7 - m7_2)) / 2
let m9 = (m9 + m9_2 - abs(m9 - m9_2)) / 2
let mcg = (mcg + mcg_2 - abs(mcg - mcg_2)) / 2
let ms = (ms + ms_2 - abs(ms - ms_2)) / 2
let m6 = (m6 + m6_3 - abs(m6 - m6_3)) / 2
let m7 = (m7 + m7_3 - abs(m7 - m7_3)) / 2
let m9 = (m9 + m9_3 - abs(m9 - m9_3)) / 2
let mcg = (mcg + mcg_3 - abs(mcg - mcg_3)) / 2
let ms = (ms + ms_3 - abs(ms - ms_3)) / 2
let m6 = (m6 + m6_4 - abs(m6 - m6_4)) / 2
let m7 = (m7 + m7_4 - abs(m7 - m7_4)) / 2
let m9 = (m9 + m9_4 - abs(m9 - m9_4)) / 2
let mcg = (mcg + mcg_4 - abs(mcg - mcg_4)) / 2
let ms = (ms + ms_4 - abs(ms - ms_4)) / 2
let m6 = (m6 + m6_5 - abs(m6 - m6_5)) / 2
let m7 = (m7 + m7_5 - abs(m7 - m7_5)) / 2
let m9 = (m9 + m9_5 - abs(m9 - m9_5)) / 2
let mcg = (mcg + mcg_5 - abs(mcg - mcg_5)) / 2
let ms = (ms + ms_5 - abs(ms - ms_5)) / 2

let w1_swing_mv = 1000 * (vecmax(v(xdut.w1)) - vecmin(v(xdut.w1))) / 2
let m6_margin_mv = 1000 * m6
let m7_margin_mv = 1000 * m7
let m9_margin_mv = 1000 * m9
let mcg_margin_mv = 1000 * mcg
let ms_margin_mv = 1000 * ms
print w1_swing_mv m6_margin_mv m7_margin_mv m9_margin_mv mcg_margin_mv ms_margin_mv
print sensor_m1_margin_mv sensor_ms_margin_mv mirror_margin_mv
.endc
.end
