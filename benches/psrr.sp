* cumlad supply rejection: a ripple on vdd, with en on the same rail, read at out
.include cells/cdba.spice
.include cells/cumlad.spice
.include benches/load.spice
.param vref=0.25

vdd vdd 0 dc {vdd} ac 1
vrefsrc vrefbus 0 {vref}
rref vrefbus vref 1k

* the bus idle: its source impedance only
rbus iin vrefbus 1meg
cbus iin vrefbus 2p

xdut vdd 0 vref vdd iin out cumlad
xload out vdd 0 sample_load

.control
op
ac dec 40 10k 20meg
let ripple_db = db(vm(out))
meas ac worst_db max ripple_db
meas ac worst_hz max_at ripple_db
let worst_mhz = worst_hz / 1e6
meas ac ripple_10k_db find ripple_db at=10e3
meas ac ripple_1meg_db find ripple_db at=1e6
meas ac ripple_20meg_db find ripple_db at=20e6
print worst_db worst_mhz ripple_10k_db ripple_1meg_db ripple_20meg_db
wrdata psrr.txt ripple_db
.endc
.end
