rx_kstab: whole chain in RX mode, Rollett K from ANT to RX at every code
* Runs in about 5 s at one corner on one core.
.include ../spice/huia_front.spice
.include ../spice/lna_core.spice
.include chain.inc
.include rx_mode.inc

xdut ant tx rx det tune0 tune1 tune2 gtx gtxsh grx grxsh glb den vdd 0 huia_rf
vant ant_src 0 dc 0 ac 1
vtx tx_src 0 dc 0

* second test port at RX, DC-blocked so that it leaves the follower's bias alone
vport rx_port 0 dc 0 ac 0
rport rx_port rx_block 50
cblock rx_block rx 1u

.control
save v(ant) v(rx)
let code = 0
while code < 8
  alterparam code = $&code
  reset
  alter @vant[acmag] = 1
  alter @vport[acmag] = 0
  ac dec 20 0.1g 10g
  set file = k{$&code}_ant.txt
  wrdata $file v(ant) v(rx)
  alter @vant[acmag] = 0
  alter @vport[acmag] = 1
  ac dec 20 0.1g 10g
  set file = k{$&code}_rx.txt
  wrdata $file v(ant) v(rx)
  setplot const
  let code = code + 1
end
.endc
.end
