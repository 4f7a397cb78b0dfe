* cumlad thd at 200 kHz, 150 mVpp at out, clocked sampling load
.include cells/cdba.spice
.include cells/cumlad.spice
.include benches/load.spice
.param vref=0.27

vdd vdd 0 {vdd}
vclkdd clkdd 0 {vdd}
ven en 0 {vdd}
vrefsrc vrefbus 0 {vref}
rref vrefbus vref 1k

* 7.5 uA peak gives 75 mV peak at 10 kOhm
ibus vrefbus iin dc 0 sin(0 7.5u 200k)
rbus iin vrefbus 1meg
cbus iin vrefbus 2p

xdut vdd 0 vref en iin out cumlad

* 4 MHz sampling clock with 200 ps edges
vclk clock 0 pulse(0 {vdd} 0 200p 200p 124.8n 250n)
xload out clock clkdd 0 sample_clocked

.control
tran 2n 30u 10u
let vo = v(out) - v(vref)
wrdata thd.txt vo
.endc
.end
