sw_sp: tr_switch in TX mode, three 50 ohm ports
* Runs in about 2 s at one corner on one core.

xsw tx ant rxs gtx gtxsh grx grxsh glb 0 tr_switch

* ports
vtx ptx 0 dc 0 ac 1
rtx ptx tx 50
vant pant 0 dc 0 ac 0
rant pant ant 50
vrxs prxs 0 dc 0 ac 0
rrxs prxs rxs 50

* pad and ESD
cpad ant 0 0.2p

* TX mode
vgtx gtx 0 {vdd}
vgtxsh gtxsh 0 0
vgrx grx 0 0
vgrxsh grxsh 0 {vdd}
vglb glb 0 0

.control
save v(tx) v(ant) v(rxs)
ac lin 17 2.40g 2.48g
wrdata sp_tx.txt v(tx) v(ant) v(rxs)

alter @vtx[acmag] = 0
alter @vant[acmag] = 1
ac lin 17 2.40g 2.48g
wrdata sp_ant.txt v(tx) v(ant) v(rxs)

alter @vant[acmag] = 0
alter @vrxs[acmag] = 1
ac lin 17 2.40g 2.48g
wrdata sp_rxs.txt v(tx) v(ant) v(rxs)
.endc

.end
