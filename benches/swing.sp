* full-scale tone at 1.2 times the corner: follower headroom in every cdba
.include cells/cdba.spice
.include cells/cumlad.spice
.include benches/load.spice
.param vref=0.27

vdd vdd 0 {vdd}
vclkdd clkdd 0 {vdd}
ven en 0 {vdd}
vrefsrc vrefbus 0 {vref}
rref vrefbus vref 1k

* 15 uApp at 2.4 MHz
ibus vrefbus iin dc 0 sin(0 7.5u 2.4meg)
rbus iin vrefbus 1meg
cbus iin vrefbus 2p

xdut vdd 0 vref en iin out cumlad
vclk clock 0 pulse(0 {vdd} 0 200p 200p 124.8n 250n)
xload out clock clkdd 0 sample_clocked

.control
save v(vdd) v(xdut.w1) v(xdut.x1.xfol.x) v(xdut.x1.f) @n.xdut.x1.xfol.xm6.nsg13_lv_nmos[vdss] @n.xdut.x1.xfol.xm7.nsg13_lv_nmos[vdss] @n.xdut.x1.xfol.xm9.nsg13_lv_pmos[vdss] @n.xdut.x1.xfol.xmcg.nsg13_lv_pmos[vdss] @n.xdut.x1.xfol.xms.nsg13_lv_nmos[vdss] v(xdut.w2) v(xdut.x2.xfol.x) v(xdut.x2.f) @n.xdut.x2.xfol.xm6.nsg13_lv_nmos[vdss] @n.xdut.x2.xfol.xm7.nsg13_lv_nmos[vdss] @n.xdut.x2.xfol.xm9.nsg13_lv_pmos[vdss] @n.xdut.x2.xfol.xmcg.nsg13_lv_pmos[vdss] @n.xdut.x2.xfol.xms.nsg13_lv_nmos[vdss] v(xdut.w3) v(xdut.x3.xfol.x) v(xdut.x3.f) @n.xdut.x3.xfol.xm6.nsg13_lv_nmos[vdss] @n.xdut.x3.xfol.xm7.nsg13_lv_nmos[vdss] @n.xdut.x3.xfol.xm9.nsg13_lv_pmos[vdss] @n.xdut.x3.xfol.xmcg.nsg13_lv_pmos[vdss] @n.xdut.x3.xfol.xms.nsg13_lv_nmos[vdss] v(xdut.w4) v(xdut.x4.xfol.x) v(xdut.x4.f) @n.xdut.x4.xfol.xm6.nsg13_lv_nmos[vdss] @n.xdut.x4.xfol.xm7.nsg13_lv_nmos[vdss] @n.xdut.x4.xfol.xm9.nsg13_lv_pmos[vdss] @n.xdut.x4.xfol.xmcg.nsg13_lv_pmos[vdss] @n.xdut.x4.xfol.xms.nsg13_lv_nmos[vdss] v(out) v(xdut.x5.xfol.x) v(xdut.x5.f) @n.xdut.x5.xfol.xm6.nsg13_lv_nmos[vdss] @n.xdut.x5.xfol.xm7.nsg13_lv_nmos[vdss] @n.xdut.x5.xfol.xm9.nsg13_lv_pmos[vdss] @n.xdut.x5.xfol.xmcg.nsg13_lv_pmos[vdss] @n.xdut.x5.xfol.xms.nsg13_lv_nmos[vdss]
tran 1n 8u 6u

* Vds - Vdsat of M6 (x - w), M7 (w), M9 (vdd - x), MCG (x - f) and MS (f) in every cdba, sample by sample
let m6_1 = vecmin(v(xdut.x1.xfol.x) - v(xdut.w1) - @n.xdut.x1.xfol.xm6.nsg13_lv_nmos[vdss])
let m7_1 = vecmin(v(xdut.w1) - @n.xdut.x1.xfol.xm7.nsg13_lv_nmos[vdss])
let m9_1 = vecmin(v(vdd) - v(xdut.x1.xfol.x) - @n.xdut.x1.xfol.xm9.nsg13_lv_pmos[vdss])
let mcg_1 = vecmin(v(xdut.x1.xfol.x) - v(xdut.x1.f) - @n.xdut.x1.xfol.xmcg.nsg13_lv_pmos[vdss])
let ms_1 = vecmin(v(xdut.x1.f) - @n.xdut.x1.xfol.xms.nsg13_lv_nmos[vdss])
let m6_2 = vecmin(v(xdut.x2.xfol.x) - v(xdut.w2) - @n.xdut.x2.xfol.xm6.nsg13_lv_nmos[vdss])
let m7_2 = vecmin(v(xdut.w2) - @n.xdut.x2.xfol.xm7.nsg13_lv_nmos[vdss])
let m9_2 = vecmin(v(vdd) - v(xdut.x2.xfol.x) - @n.xdut.x2.xfol.xm9.nsg13_lv_pmos[vdss])
let mcg_2 = vecmin(v(xdut.x2.xfol.x) - v(xdut.x2.f) - @n.xdut.x2.xfol.xmcg.nsg13_lv_pmos[vdss])
let ms_2 = vecmin(v(xdut.x2.f) - @n.xdut.x2.xfol.xms.nsg13_lv_nmos[vdss])
let m6_3 = vecmin(v(xdut.x3.xfol.x) - v(xdut.w3) - @n.xdut.x3.xfol.xm6.nsg13_lv_nmos[vdss])
let m7_3 = vecmin(v(xdut.w3) - @n.xdut.x3.xfol.xm7.nsg13_lv_nmos[vdss])
let m9_3 = vecmin(v(vdd) - v(xdut.x3.xfol.x) - @n.xdut.x3.xfol.xm9.nsg13_lv_pmos[vdss])
let mcg_3 = vecmin(v(xdut.x3.xfol.x) - v(xdut.x3.f) - @n.xdut.x3.xfol.xmcg.nsg13_lv_pmos[vdss])
let ms_3 = vecmin(v(xdut.x3.f) - @n.xdut.x3.xfol.xms.nsg13_lv_nmos[vdss])
let m6_4 = vecmin(v(xdut.x4.xfol.x) - v(xdut.w4) - @n.xdut.x4.xfol.xm6.nsg13_lv_nmos[vdss])
let m7_4 = vecmin(v(xdut.w4) - @n.xdut.x4.xfol.xm7.nsg13_lv_nmos[vdss])
let m9_4 = vecmin(v(vdd) - v(xdut.x4.xfol.x) - @n.xdut.x4.xfol.xm9.nsg13_lv_pmos[vdss])
let mcg_4 = vecmin(v(xdut.x4.xfol.x) - v(xdut.x4.f) - @n.xdut.x4.xfol.xmcg.nsg13_lv_pmos[vdss])
let ms_4 = vecmin(v(xdut.x4.f) - @n.xdut.x4.xfol.xms.nsg13_lv_nmos[vdss])
let m6_5 = vecmin(v(xdut.x5.xfol.x) - v(out) - @n.xdut.x5.xfol.xm6.nsg13_lv_nmos[vdss])
let m7_5 = vecmin(v(out) - @n.xdut.x5.xfol.xm7.nsg13_lv_nmos[vdss])
let m9_5 = vecmin(v(vdd) - v(xdut.x5.xfol.x) - @n.xdut.x5.xfol.xm9.nsg13_lv_pmos[vdss])
let mcg_5 = vecmin(v(xdut.x5.xfol.x) - v(xdut.x5.f) - @n.xdut.x5.xfol.xmcg.nsg13_lv_pmos[vdss])
let ms_5 = vecmin(v(xdut.x5.f) - @n.xdut.x5.xfol.xms.nsg13_lv_nmos[vdss])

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
.endc
.end
