rx_noise: whole chain in RX mode, noise figure at 2.45 GHz after trim
* Runs in about 5 s at one corner on one core.
.include ../spice/huia_front.spice
.include ../spice/lna_core.spice
.include chain.inc
.include rx_mode.inc

xdut ant tx rx det tune0 tune1 tune2 gtx gtxsh grx grxsh glb den vdd 0 huia_rf
vant ant_src 0 dc 0 ac 1
vtx tx_src 0 dc 0

.control
save v(rx)

* trim search: the code with the largest gain at 2.45 GHz
let code = 0
let best = -1
let best_gain = 0
while code < 8
  alterparam code = $&code
  reset
  ac lin 1 2.45g 2.45g
  let gain_now = mag(v(rx))
  set gain_text = "$&gain_now"
  setplot const
  let gain_code = $gain_text
  if gain_code > best_gain
    let best_gain = gain_code
    let best = code
  end
  let code = code + 1
end
echo "code = $&best"

* noise of every device at the picked code; the kit's sparse solver, since KLU breaks .noise
alterparam code = $&best
reset
noise v(rx) vant lin 1 2.45g 2.45g 1
* the spectral plot is current after the analysis
print all > noise.txt
.endc
.end
