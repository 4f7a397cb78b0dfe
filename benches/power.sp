* cumlad supply power, enabled, no input
.include cells/cdba.spice
.include cells/cumlad.spice
.include benches/load.spice
.param vref=0.25

vdd vdd 0 {vdd}
ven en 0 {vdd}
vrefsrc vrefbus 0 {vref}
rref vrefbus vref 1k
rbus iin vrefbus 1meg
cbus iin vrefbus 2p

xdut vdd 0 vref en iin out cumlad
xload out vdd 0 sample_load

.control
tran 10n 20u
meas tran idd avg i(vdd) from=10u to=20u
let power_mw = -1000 * idd * v(vdd)[0]
print power_mw
.endc
.end
