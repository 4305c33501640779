lna_input_block: CG input stage with its bias cell, gyrator and follower, from a 50 ohm source at RXS
* Runs in about 10 s at one corner on one core.
.include ../spice/lna_core.spice

xcore rxs rx vgcg icg igm igyr ibuf tune0 tune1 tune2 vdd 0 lna_core
xbias vgcg icg igm igyr ibuf idet vdd 0 bias_cgm
* the detector's bias branch stays loaded as in the chain
xdet rx det den idet vdd 0 detector
vden den_in 0 0
xden den den_in vdrv 0 sg13g2_buf_1
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* source, pad and the switch's capacitance
vsrc src 0 dc 0 ac 1
rant src rxs 50
cpad rxs 0 0.2p
csw rxs 0 0.19p
crx rx 0 150f
rrx rx 0 2k noisy=0
cdet det 0 1p
rdet det 0 1meg
* current probe into the CG drain, off unless driven
idrain 0 xcore.xinput.cgd dc 0 ac 0

.param code=3
.param tune_bit0={code - 2*floor(code/2)}
.param tune_bit1={floor(code/2) - 2*floor(code/4)}
.param tune_bit2={floor(code/4)}
vtune0 tune0_in 0 {vdd*tune_bit0}
vtune1 tune1_in 0 {vdd*tune_bit1}
vtune2 tune2_in 0 {vdd*tune_bit2}
xtune0 tune0 tune0_in vdrv 0 sg13g2_buf_1
xtune1 tune1 tune1_in vdrv 0 sg13g2_buf_1
xtune2 tune2 tune2_in vdrv 0 sg13g2_buf_1

.control
save v(rx) v(rxs) v(src) v(xcore.xinput.cgd) v(xcore.tank) v(vdd)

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
alterparam code = $&best
reset

* input and gain
ac lin 9 2.40g 2.48g
wrdata zin.txt v(rxs) v(rx)

* CG drain admittance with the source quiet
alter @vsrc[acmag] = 0
alter @idrain[acmag] = 1
ac lin 9 2.40g 2.48g
wrdata drain.txt v(xcore.xinput.cgd)
alter @idrain[acmag] = 0
alter @vsrc[acmag] = 1

* noise of every device; the kit's sparse solver, since KLU breaks .noise
noise v(rx) vsrc lin 1 2.45g 2.45g 1
print all > noise.txt

* operating points
op
let tank_dc_v = v(xcore.tank)
let cgd_dc_v = v(xcore.xinput.cgd)
let vgcg_v = v(vgcg)
echo "tank_dc_v = $&tank_dc_v"
echo "cg_drain_dc_v = $&cgd_dc_v"
echo "vgcg_v = $&vgcg_v"
* small-signal parameters of the input devices, for the record
foreach dev n.xcore.xinput.xmcg.nsg13_lv_nmos n.xcore.xinput.xmsk.nsg13_lv_nmos n.xcore.xinput.xmcs.nsg13_lv_nmos
  let gm_ms = 1e3 * @{$dev}[gm]
  let gmb_ms = 1e3 * @{$dev}[gmb]
  let gds_ms = 1e3 * @{$dev}[gds]
  let cgs_ff = 1e15 * (@{$dev}[cgs] + @{$dev}[cgsol])
  let cgd_ff = 1e15 * (@{$dev}[cgd] + @{$dev}[cgdol])
  let cjs_ff = 1e15 * @{$dev}[cjs]
  let cjd_ff = 1e15 * @{$dev}[cjd]
  echo "small signal: $dev gm $&gm_ms mS, gmb $&gmb_ms mS, gds $&gds_ms mS, cgs $&cgs_ff fF, cgd $&cgd_ff fF, cjs $&cjs_ff fF, cjd $&cjd_ff fF"
end
* HBTs: the model's range is VBE 0.65 to 0.96 V and VCE 0.4 to 2 V, at the VBIC device's own nodes
foreach name qgc qgt qgd
  set dev = q.xcore.xinput.x{$name}.qnpn13g2
  let ic_ma = 1e3 * @{$dev}[ic]
  let vbe_v = @{$dev}[vbe]
  let vce_v = @{$dev}[vbe] - @{$dev}[vbc]
  let gm_ms = 1e3 * @{$dev}[gm]
  echo "{$name}_ic_ma = $&ic_ma"
  echo "{$name}_vbe_v = $&vbe_v"
  echo "{$name}_vce_v = $&vce_v"
  echo "{$name}_gm_ms = $&gm_ms"
end
set devices = ( )
* lna_input
set devices = ( $devices n.xcore.xinput.xmcg.nsg13_lv_nmos n.xcore.xinput.xmsk.nsg13_lv_nmos n.xcore.xinput.xmsd.nsg13_lv_nmos )
set devices = ( $devices n.xcore.xinput.xmcs.nsg13_lv_nmos )
* bias_cgm
set devices = ( $devices n.xbias.xm1.nsg13_lv_nmos n.xbias.xm2.nsg13_lv_nmos n.xbias.xm3.nsg13_lv_pmos )
set devices = ( $devices n.xbias.xm4.nsg13_lv_pmos n.xbias.xm5.nsg13_lv_pmos n.xbias.xm6.nsg13_lv_pmos )
set devices = ( $devices n.xbias.xms1.nsg13_lv_nmos )
set devices = ( $devices n.xbias.xmsn.nsg13_lv_nmos n.xbias.xmsp.nsg13_lv_pmos n.xbias.xmq.nsg13_lv_pmos )
set devices = ( $devices n.xbias.xmqn.nsg13_lv_nmos n.xbias.xmt.nsg13_lv_pmos n.xbias.xma.nsg13_lv_pmos )
set devices = ( $devices n.xbias.xmb.nsg13_lv_pmos n.xbias.xmla.nsg13_lv_nmos n.xbias.xmlb.nsg13_lv_nmos )
set devices = ( $devices n.xbias.xmn2.nsg13_lv_nmos n.xbias.xmpd.nsg13_lv_pmos n.xbias.xmp.nsg13_lv_pmos )
set devices = ( $devices n.xbias.xmpi.nsg13_lv_pmos n.xbias.xmpr.nsg13_lv_pmos n.xbias.xmrc.nsg13_lv_nmos )
set devices = ( $devices n.xbias.xmpib.nsg13_lv_pmos n.xbias.xmprb.nsg13_lv_pmos n.xbias.xmpsb.nsg13_lv_pmos )
set devices = ( $devices n.xbias.xmps.nsg13_lv_pmos n.xbias.xmrd.nsg13_lv_nmos n.xbias.xmrs.nsg13_lv_nmos )
set devices = ( $devices n.xbias.xmf.nsg13_lv_nmos )
set devices = ( $devices n.xbias.xmp1.nsg13_lv_pmos n.xbias.xmp2.nsg13_lv_pmos n.xbias.xmg.nsg13_lv_pmos )
set devices = ( $devices n.xbias.xmsa.nsg13_lv_pmos n.xbias.xmsb.nsg13_lv_nmos n.xbias.xmsu.nsg13_lv_pmos )
set devices = ( $devices n.xbias.xmxa.nsg13_lv_nmos n.xbias.xmxb.nsg13_lv_nmos n.xbias.xmxla.nsg13_lv_pmos )
set devices = ( $devices n.xbias.xmxlb.nsg13_lv_pmos n.xbias.xmxt.nsg13_lv_nmos n.xbias.xmc.nsg13_lv_pmos )
set devices = ( $devices n.xbias.xmpa.nsg13_lv_pmos n.xbias.xmpk1.nsg13_lv_pmos n.xbias.xmpk2.nsg13_lv_pmos )
set devices = ( $devices n.xbias.xmpc.nsg13_lv_pmos n.xbias.xmk.nsg13_lv_nmos n.xbias.xmdd.nsg13_lv_pmos )
set devices = ( $devices n.xbias.xmdo.nsg13_lv_pmos )
foreach dev $devices
  let vds = @{$dev}[vds]
  let vdsat = @{$dev}[vdss]
  let vgs = @{$dev}[vgs]
  let vth = @{$dev}[vth]
  let ids = @{$dev}[ids]
  echo "$dev $&vds $&vdsat $&vgs $&vth $&ids" >> op.txt
end
.endc
.end
