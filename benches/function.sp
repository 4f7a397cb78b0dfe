* cumlad from power-up: 1 us supply ramp, then a 100 kHz tone through every block
.include cells/cdba.spice
.include cells/cumlad.spice
.include benches/load.spice
.param vref=0.25

vdd vdd 0 pwl(0 0 1u {vdd})
ven en vdd 0
vrefsrc vrefbus 0 {vref}
rref vrefbus vref 1k

ibus vrefbus iin dc 0 sin(0 7.5u 100k 2u)
rbus iin vrefbus 1meg
cbus iin vrefbus 2p

xdut vdd 0 vref en iin out cumlad

vclk clock 0 pulse(0 {vdd} 0 200p 200p 124.8n 250n)
xload out clock vdd 0 sample_clocked

.control
tran 2n 40u 20u
let vo = v(out) - v(vref)
wrdata tone.txt vo
.endc
.end
