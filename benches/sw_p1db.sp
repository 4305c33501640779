sw_p1db: tr_switch in TX mode, power swept at TX, 2.45 GHz
* Runs in about 7 s at one corner on one core.

.param pin_dbm = -10
.param emf = {sqrt(8*50*1e-3*pwr(10, pin_dbm/10))}

xsw tx ant rxs gtx gtxsh grx grxsh glb 0 tr_switch

* PA as a 50 ohm source of available power pin_dbm
vtx ptx 0 dc 0 sin(0 {emf} 2.45g)
rtx ptx tx 50

* antenna with pad and ESD, LNA input as 50 ohm
rant ant 0 50
cpad ant 0 0.2p
rrxs rxs 0 50

* TX mode
vgtx gtx 0 {vdd}
vgtxsh gtxsh 0 0
vgrx grx 0 0
vgrxsh grxsh 0 {vdd}
vglb glb 0 0

.option method=gear reltol=1e-4

.control
save v(ptx) v(ant)
foreach level -10 -8 -6 -4 -2 0 2 4 6 8 10 12 14 16 18 20
  alterparam pin_dbm = $level
  reset
  tran 6.4p 10n 0 6.4p
  wrdata p1db_{$level}.txt v(ptx) v(ant)
end
.endc

.end
