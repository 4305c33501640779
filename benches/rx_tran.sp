rx_tran: whole chain with its logic, TX to RX, then a -50 dBm tone at ANT
* Runs in about 90 s at tt and 160 s at ss_cold on one core.
.include ../spice/huia_front.spice
.include ../spice/lna_core.spice
.include $ROOT/build/ctrl/huia_ctrl.spice
* Trapezoidal integration with a tight truncation error, since gear's damping takes 0.3 to 0.7 dB
* off the tone at the steps it would choose.
.option method=trap trtol=1
.include chain.inc

xdut ant tx rx det mode0 mode1 tune0 tune1 tune2 clk rst_n vdd 0 huia_front

* The trim search runs on this chain with the reset released and the state register held in
* RX, as in the loopback bench, and the transient starts in reset without the hold.
.param search=1
.if (search == 1)
.include $ROOT/build/ctrl/huia_ctrl_rx_hold.inc
.endif

* -50 dBm available from 50 ohm is a 2 mV EMF; it starts once the logic holds RX
vant ant_src 0 dc 0 ac 1 sin(0 2m 2.45g 420n)
vtx tx_src 0 dc 0

* 32 MHz clock, reset and mode through kit buffers; MODE leaves TX half a cycle after an edge
vclk clk_in 0 dc 0 pulse(0 {vdd} 15.625n 100p 100p 15.525n 31.25n)
vrst rst_in 0 dc {vdd*search} pwl(0 0 40n 0 40.1n {vdd})
vmode0 mode0_in 0 dc {vdd} pwl(0 {vdd} 265.6n {vdd} 265.7n 0)
vmode1 mode1_in 0 dc 0
xclk clk clk_in vdrv 0 sg13g2_buf_4
xrst rst_n rst_in vdrv 0 sg13g2_buf_1
xmode0 mode0 mode0_in vdrv 0 sg13g2_buf_1
xmode1 mode1 mode1_in vdrv 0 sg13g2_buf_1

.control
save v(rx) v(ant_src) v(vdd) v(xdut.grx) v(xdut.grxsh) v(xdut.gtx) v(xdut.gtxsh) v(xdut.glb) v(xdut.det_en)

* the switch and detector levels that the search sees
op
let state = vector(7)
let state[0] = v(vdd)
let state[1] = v(xdut.gtx)
let state[2] = v(xdut.gtxsh)
let state[3] = v(xdut.grx)
let state[4] = v(xdut.grxsh)
let state[5] = v(xdut.glb)
let state[6] = v(xdut.det_en)
echo $&state > search_state.txt
let high = v(vdd)
set high_text = "$&high"
setplot const
let high = $high_text

* trim search: the code with the largest gain at 2.45 GHz. The code's sources are set
* directly, because a reset for each code reloads the kit and cost 11 s at ss_cold.
let code = 0
let best = -1
let best_gain = 0
while code < 8
  let level = high*(code - 2*floor(code/2))
  alter @vtune0[dc] = $&level
  let level = high*(floor(code/2) - 2*floor(code/4))
  alter @vtune1[dc] = $&level
  let level = high*floor(code/4)
  alter @vtune2[dc] = $&level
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
let search_gain_db = db(2*best_gain)
echo "search_gain_db = $&search_gain_db"

alterparam code = $&best
alterparam search = 0
reset
tran 10p 460n 420n 1n
meas tran rx_gate_v find v(xdut.grx) at=430n
meas tran rxsh_gate_v find v(xdut.grxsh) at=430n
meas tran tx_gate_v find v(xdut.gtx) at=430n
wrdata tone.txt v(rx) v(ant_src)
.endc
.end
