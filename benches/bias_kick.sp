bias_kick: bias cell with its real loads, a small current kick into each of its loops
* Runs in about 40 s at one corner on one core.
.include ../spice/lna_core.spice

xcore rxs rx vgcg icg igm igyr ibuf tune0 tune1 tune2 vdd 0 lna_core
xbias vgcg icg igm igyr ibuf idet vdd 0 bias_cgm
xdet rx det den idet vdd 0 detector
vden den_in 0 0
xden den den_in vdrv 0 sg13g2_buf_1
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
rsrc rxs 0 50
csw rxs 0 0.39p
crx rx 0 150f
rrx rx 0 2k
cdet det 0 1p
rdet det 0 1meg
vtune0 tune0 0 0
vtune1 tune1 0 {vdd}
vtune2 tune2 0 0

* 1 uA for 20 ns at 1 us into one loop at a time; at 50 ns into the fast replica follower
.param kick_core=0 kick_icg=0 kick_replica=0 kick_gyrator=0
ikcore 0 xbias.nb pulse(0 {kick_core} 1u 1n 1n 20n 1)
ikicg 0 xbias.vs pulse(0 {kick_icg} 1u 1n 1n 20n 1)
ikreplica 0 xbias.vt pulse(0 {kick_replica} 50n 1n 1n 20n 1)
* the gyrator's replica loop, at its error node: ERR, the first stage's output
ikgyrator 0 xcore.xgyrator.err pulse(0 {kick_gyrator} 1u 1n 1n 20n 1)

.control
save v(xbias.nb) v(xbias.vs) v(xbias.vt) v(xcore.xgyrator.err)

alterparam kick_core = 1u
reset
tran 2n 21u
wrdata kick_core.txt v(xbias.nb)
alterparam kick_core = 0

alterparam kick_icg = 1u
reset
tran 2n 21u
wrdata kick_icg.txt v(xbias.vs)
alterparam kick_icg = 0

* the follower settles within a nanosecond, so this run takes fine steps
alterparam kick_replica = 1u
reset
tran 0.05n 0.4u 0 0.05n
wrdata kick_replica.txt v(xbias.vt)
alterparam kick_replica = 0

alterparam kick_gyrator = 1u
reset
tran 2n 21u
wrdata kick_gyrator.txt v(xcore.xgyrator.err)
alterparam kick_gyrator = 0
.endc
.end
