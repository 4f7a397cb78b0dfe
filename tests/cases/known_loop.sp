* known loop for the loop-gain measurement: T = gm1 Zm gm2 (Za || Zb)
rb b 0 10k
cb b 0 1p
g1 0 m b 0 1m
rm m 0 100k
cm m 0 2p
g2 a 0 m 0 1m
ra a 0 20k
ca a 0 0.5p
vx b a dc 0 ac 1
ix 0 b dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
ac dec 20 1k 1g
let va = v(a)
let vb = v(b)
alter vx ac = 0
alter ix ac = 1
ac dec 20 1k 1g
let ix2 = i(vx)
wrdata loop.txt ac1.va ac1.vb ix2
.endc
.end
