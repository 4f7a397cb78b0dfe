* cumlad thd at 200 kHz, 150 mVpp at out, clocked sampling load
.include cells/cdba.spice
.include cells/cumlad.spice
.include benches/load.spice
.param vref=0.25

vdd vdd 0 {vdd}
vclkdd clkdd 0 {vdd}
ven en 0 {vdd}
vrefsrc vrefbus 0 {vref}
rref vrefbus vref 1k

* amplitude set below from the run's own transimpedance at 200 kHz, for 75 mV peak at out
ibus vrefbus iin dc 0 ac 1u sin(0 7.5u 200k)
rbus iin vrefbus 1meg
cbus iin vrefbus 2p

xdut vdd 0 vref en iin out cumlad

* 4 MHz sampling clock with 200 ps edges
vclk clock 0 pulse(0 {vdd} 0 200p 200p 124.8n 250n)
xload out clock clkdd 0 sample_clocked

.control
ac lin 1 200k 200k
let zt_200k_ohm = mag(v(out)) / 1u
let drive_ua = 1e6 * 75e-3 / zt_200k_ohm
print zt_200k_ohm drive_ua
let drive = 75e-3 / zt_200k_ohm
alter @ibus[sin] = [ 0 $&drive 200k ]
tran 2n 30u 10u
let vo = v(out) - v(vref)
wrdata thd.txt vo
.endc
.end
