bias_kick: bias cell with its real loads, a small current kick into each of its loops
* Runs in about 100 s at one corner on one core.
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

* the HBT cell's operating point, a hint for Newton's method, which can stall on the HBTs when cold
.nodeset v(xbias.x)=0.8 v(xbias.pg)={vdd-0.55} v(xbias.er)=0.055

* 1 uA for 20 ns at 1 us into one loop at a time; at 50 ns into the fast replica follower
.param kick_core=0 kick_icg=0 kick_replica=0 kick_gyrator=0 kick_ptat=0 kick_vbe=0 kick_loop=0
ikcore 0 xbias.nb pulse(0 {kick_core} 1u 1n 1n 20n 1)
ikicg 0 xbias.vs pulse(0 {kick_icg} 1u 1n 1n 20n 1)
ikreplica 0 xbias.vt pulse(0 {kick_replica} 50n 1n 1n 20n 1)
* the gyrator's replica loop, at its error node: ERR, the first stage's output
ikgyrator 0 xcore.xgyrator.err pulse(0 {kick_gyrator} 1u 1n 1n 20n 1)
* the HBT cell: its PTAT core, the amplifier that holds VBE on R2, and the translinear loop's sink
ikptat 0 xbias.x pulse(0 {kick_ptat} 1u 1n 1n 20n 1)
ikvbe 0 xbias.oc pulse(0 {kick_vbe} 1u 1n 1n 20n 1)
ikloop 0 xbias.k pulse(0 {kick_loop} 1u 1n 1n 20n 1)

.control
save v(xbias.nb) v(xbias.vs) v(xbias.vt) v(xcore.xgyrator.err) v(xbias.x) v(xbias.oc) v(xbias.k)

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

alterparam kick_ptat = 1u
reset
tran 2n 21u
wrdata kick_ptat.txt v(xbias.x)
alterparam kick_ptat = 0

alterparam kick_vbe = 1u
reset
tran 2n 21u
wrdata kick_vbe.txt v(xbias.oc)
alterparam kick_vbe = 0

alterparam kick_loop = 1u
reset
tran 2n 21u
wrdata kick_loop.txt v(xbias.k)
alterparam kick_loop = 0
.endc
.end
