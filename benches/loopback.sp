loopback: whole chain with its logic; RX gain at 2.45 GHz, then DET with the loopback off and on
* Trapezoidal integration with a tight truncation error: gear's damping, or the steps that the
* default error allows on a small tone, take 0.3 to 0.9 dB off the tone against AC.
* KLU, because the default sparse solver spent 40 % of the ss_cold run on factoring. KLU
* warns of a singular matrix on the first try of some operating points, and gmin stepping then
* reaches the same solution as the default solver.
.include ../spice/huia_front.spice
.include ../spice/lna_core.spice
.include $ROOT/build/ctrl/huia_ctrl.spice
.option method=trap trtol=2 klu
.include chain.inc
* rx_ac's gate drivers drive nothing here. ngspice draws mismatch in netlist order, so with
* them in rx_ac's place a mismatch sample is the same chip as in rx_ac and rx_noise.
.include rx_mode.inc

xdut ant tx rx det mode0 mode1 tune0 tune1 tune2 clk rst_n vdd 0 huia_front

* The trim search runs on this chain at an operating point where the reset is released and the
* state register is held in RX. A .nodeset does not survive the gmin stepping that the chain's
* operating point needs, so bench resistors hold the register. With search cleared the hold
* goes and the reset's DC level falls, so the transient starts in reset as before.
.param search=1
.if (search == 1)
.include $ROOT/build/ctrl/huia_ctrl_rx_hold.inc
.endif

* ANT: -40 dBm (6.32 mV EMF), the level that the loopback gives RXS, while the chain is in RX,
* then the tester's 50 ohm alone
* TX: the PA's -10 dBm (0.2 V EMF) once the logic holds TEST
* timeline (ns): RX from 109 with the ANT tone from 128.2 to 150, TEST_OFF from 297, where DET
* powers up, MODE to TEST_ON at 718.75, the TX tone from 724.3, DET read from 729 to 734, Mrxsh
* open from 734.4, TEST_ON from 765.6, DET read from 916 to 921.
* The logic acts on MODE only at the edge at 734.4, so the first read still sees TEST_OFF. The
* TX tone starts on a zero crossing, and DET off settles from it within 5 ns. DET's power-up is
* slew limited at ss_cold and ends about 380 ns after the enable. After TEST_ON DET rings, and
* from 150 ns on it stays within 0.03 mV of its level 30 ns later at every corner (0.2 % of the
* change at ss_hot), so the second read starts there.
.param ant_on=128.1633n ant_off=150n tx_on=724.2857n mode_on=718.75n
vant ant_ac 0 dc 0 ac 1
bant ant_src ant_ac v = 6.32m*sin(6.283185307*2.45g*time)*(time > {ant_on})*(time < {ant_off})
vtx tx_ac 0 dc 0
btx tx_src tx_ac v = 0.2*sin(6.283185307*2.45g*time)*(time > {tx_on})

* 32 MHz clock, reset and mode through kit buffers; MODE moves half a cycle after an edge
vclk clk_in 0 dc 0 pulse(0 {vdd} 15.625n 100p 100p 15.525n 31.25n)
vrst rst_in 0 dc {vdd*search} pwl(0 0 40n 0 40.1n {vdd})
vmode0 mode0_in 0 dc 0 pwl(0 0 {mode_on} 0 {mode_on+0.1n} {vdd})
vmode1 mode1_in 0 dc 0 pwl(0 0 165.6n 0 165.7n {vdd})
xclk clk clk_in vdrv 0 sg13g2_buf_4
xrst rst_n rst_in vdrv 0 sg13g2_buf_1
xmode0 mode0 mode0_in vdrv 0 sg13g2_buf_1
xmode1 mode1 mode1_in vdrv 0 sg13g2_buf_1

.control
save v(rx) v(vdd) v(xdut.gtx) v(xdut.gtxsh) v(xdut.grx) v(xdut.grxsh) v(xdut.glb) v(xdut.det_en)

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

* the chain with its logic at the picked code
alterparam code = $&best
alterparam search = 0
reset
delete all
save v(rx) v(ant_src) v(det) v(xdut.grx) v(xdut.glb) v(xdut.gtxsh) v(xdut.det_en)
tran 10p 921n 0 1n
meas tran rx_gate_v find v(xdut.grx) at=160n
meas tran lb_gate_off_v find v(xdut.glb) at=734n
meas tran lb_gate_on_v find v(xdut.glb) at=921n
meas tran det_en_v find v(xdut.det_en) at=734n
* the logic's reset and test-state sequences as the switch sees them
meas tran det_en_reset_v find v(xdut.det_en) at=30n
meas tran txsh_test_max_v max v(xdut.gtxsh) from=720n to=921n
wrdata loopback.txt v(rx) v(ant_src) v(det)
.endc
.end
