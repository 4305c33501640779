power: whole chain with its logic in test mode with the loopback on, supply power from a transient
* Runs in about 20 s at one corner on one core.
.include ../spice/huia_front.spice
.include ../spice/lna_core.spice
.include $ROOT/build/ctrl/huia_ctrl.spice
.include chain.inc

xdut ant tx rx det mode0 mode1 tune0 tune1 tune2 clk rst_n vdd 0 huia_front
vant ant_src 0 dc 0
vtx tx_src 0 dc 0

* MODE 11 from the start: TEST_ON is reached five cycles after reset
vclk clk_in 0 dc 0 pulse(0 {vdd} 15.625n 100p 100p 15.525n 31.25n)
vrst rst_in 0 dc 0 pwl(0 0 40n 0 40.1n {vdd})
vmode0 mode0_in 0 dc {vdd}
vmode1 mode1_in 0 dc {vdd}
xclk clk clk_in vdrv 0 sg13g2_buf_4
xrst rst_n rst_in vdrv 0 sg13g2_buf_1
xmode0 mode0 mode0_in vdrv 0 sg13g2_buf_1
xmode1 mode1 mode1_in vdrv 0 sg13g2_buf_1

.control
save v(xdut.glb) v(xdut.det_en) i(vdd) v(vdd)
tran 100p 312.5n 0 1n
meas tran lb_gate_v find v(xdut.glb) at=240n
meas tran det_en_v find v(xdut.det_en) at=240n
* two whole clock cycles, so the logic's switching is counted once per edge
meas tran i_avg avg i(vdd) from=250n to=312.5n
let p_mw = -i_avg*v(vdd)[0]*1e3
let i_ma = -i_avg*1e3
echo "i_ma = $&i_ma"
echo "p_mw = $&p_mw"
.endc
.end
