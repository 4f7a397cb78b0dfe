* cumlad output noise, 10 kHz to 2 MHz
.include cells/cdba.spice
.include cells/cumlad.spice
.include benches/load.spice
.param vref=0.25

vdd vdd 0 {vdd}
ven en 0 {vdd}
vrefsrc vrefbus 0 {vref}
rref vrefbus vref 1k
ibus vrefbus iin dc 0 ac 1
rbus iin vrefbus 1meg
cbus iin vrefbus 2p

xdut vdd 0 vref en iin out cumlad
xload out vdd 0 sample_load

.control
noise v(out, vref) ibus dec 40 10k 2meg
setplot noise1
wrdata noise_density.txt onoise_spectrum
setplot noise2
let out_noise_uvrms = 1e6 * onoise_total
print out_noise_uvrms
.endc
.end
