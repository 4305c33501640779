tank_kick: whole chain in RX mode, ringing of the tank after a current kick, every code
* Runs in about 20 s at one corner on one core.
.include ../spice/huia_front.spice
.include ../spice/lna_core.spice
.include chain.inc
.include rx_mode.inc

xdut ant tx rx det tune0 tune1 tune2 gtx gtxsh grx grxsh glb den vdd 0 huia_rf
vant ant_src 0 dc 0
vtx tx_src 0 dc 0

* 10 fC into the tank at 2 ns
ikick 0 xdut.xcore.tank dc 0 pulse(0 100u 2n 20p 20p 60p 1)

.control
save v(xdut.xcore.tank)
let code = 0
while code < 8
  alterparam code = $&code
  reset
  tran 5p 34n 0 20p
  set file = kick{$&code}.txt
  wrdata $file v(xdut.xcore.tank)
  setplot const
  let code = code + 1
end
.endc
.end
