rx_ac: whole chain in RX mode, trim search, band gain, match and tank
* Runs in about 25 s at one corner on one core.
.include ../spice/huia_front.spice
.include ../spice/lna_core.spice
.include chain.inc
.include rx_mode.inc

xdut ant tx rx det tune0 tune1 tune2 gtx gtxsh grx grxsh glb den vdd 0 huia_rf
vant ant_src 0 dc 0 ac 1
vtx tx_src 0 dc 0
itank 0 xdut.xcore.tank dc 0 ac 0
idrain 0 xdut.xcore.xinput.cgd dc 0 ac 0

.control
save v(ant) v(rx) v(xdut.xcore.tank) v(xdut.xcore.xinput.cgd) v(vdd) v(xdut.vgcg)

* trim search: the code with the largest gain at 2.45 GHz
let code = 0
let best = -1
let best_gain = 0
while code < 8
  alterparam code = $&code
  reset
  ac lin 541 0.6g 6g
  set file = code{$&code}.txt
  wrdata $file v(rx) v(ant)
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
echo $&best > pick.txt

* band and tank at the picked code
alterparam code = $&best
reset
ac lin 17 2.40g 2.48g
wrdata band.txt v(rx) v(ant)
alter @vant[acmag] = 0
alter @itank[acmag] = 1
* to 10 GHz, since the tank's Q is under 1 and its upper 3 dB point can lie above 6 GHz
ac lin 941 0.6g 10g
wrdata tank.txt v(xdut.xcore.tank)
alter @itank[acmag] = 0
alter @idrain[acmag] = 1
ac lin 9 2.40g 2.48g
wrdata drain.txt v(xdut.xcore.xinput.cgd)

* operating point of every device of the LNA core and the bias cell at the picked code
op
let tank_dc_v = v(xdut.xcore.tank)
let feed_drop_v = v(vdd) - v(xdut.xcore.tank)
let vgcg_v = v(xdut.vgcg)
echo "tank_dc_v = $&tank_dc_v"
echo "feed_drop_v = $&feed_drop_v"
echo "vgcg_v = $&vgcg_v"
* HBTs: the model's range is VBE 0.65 to 0.96 V and VCE 0.4 to 2 V, at the VBIC device's own nodes
foreach name qgc qgt qgd
  set dev = q.xdut.xcore.xinput.x{$name}.qnpn13g2
  let ic_ma = 1e3 * @{$dev}[ic]
  let vbe_v = @{$dev}[vbe]
  let vce_v = @{$dev}[vbe] - @{$dev}[vbc]
  echo "{$name}_ic_ma = $&ic_ma"
  echo "{$name}_vbe_v = $&vbe_v"
  echo "{$name}_vce_v = $&vce_v"
end
set devices = ( )
* lna_input
set devices = ( $devices n.xdut.xcore.xinput.xmcg.nsg13_lv_nmos n.xdut.xcore.xinput.xmsk.nsg13_lv_nmos n.xdut.xcore.xinput.xmsd.nsg13_lv_nmos )
set devices = ( $devices n.xdut.xcore.xinput.xmcs.nsg13_lv_nmos )
* gyrator
set devices = ( $devices n.xdut.xcore.xgyrator.xmcas.nsg13_lv_nmos n.xdut.xcore.xgyrator.xm1.nsg13_lv_nmos n.xdut.xcore.xgyrator.xm1b0.nsg13_lv_nmos )
set devices = ( $devices n.xdut.xcore.xgyrator.xm1b1.nsg13_lv_nmos n.xdut.xcore.xgyrator.xm1b2.nsg13_lv_nmos n.xdut.xcore.xgyrator.xms10.nsg13_lv_nmos )
set devices = ( $devices n.xdut.xcore.xgyrator.xms11.nsg13_lv_nmos n.xdut.xcore.xgyrator.xms12.nsg13_lv_nmos n.xdut.xcore.xgyrator.xmpx.nsg13_lv_pmos )
set devices = ( $devices n.xdut.xcore.xgyrator.xma.nsg13_lv_nmos n.xdut.xcore.xgyrator.xmb.nsg13_lv_nmos n.xdut.xcore.xgyrator.xmt.nsg13_lv_nmos )
set devices = ( $devices n.xdut.xcore.xgyrator.xmtb0.nsg13_lv_nmos n.xdut.xcore.xgyrator.xmtb1.nsg13_lv_nmos n.xdut.xcore.xgyrator.xmtb2.nsg13_lv_nmos )
set devices = ( $devices n.xdut.xcore.xgyrator.xmst0.nsg13_lv_nmos n.xdut.xcore.xgyrator.xmst1.nsg13_lv_nmos n.xdut.xcore.xgyrator.xmst2.nsg13_lv_nmos )
set devices = ( $devices n.xdut.xcore.xgyrator.xmd.nsg13_lv_nmos n.xdut.xcore.xgyrator.xmg.nsg13_lv_nmos n.xdut.xcore.xgyrator.xmgc.nsg13_lv_nmos )
set devices = ( $devices n.xdut.xcore.xgyrator.xmgt.nsg13_lv_nmos n.xdut.xcore.xgyrator.xmis.nsg13_lv_nmos n.xdut.xcore.xgyrator.xmra.nsg13_lv_nmos )
set devices = ( $devices n.xdut.xcore.xgyrator.xmrb.nsg13_lv_nmos n.xdut.xcore.xgyrator.xp2.nsg13_lv_pmos n.xdut.xcore.xgyrator.xmdt.nsg13_lv_nmos )
set devices = ( $devices n.xdut.xcore.xgyrator.xmrt.nsg13_lv_nmos n.xdut.xcore.xgyrator.xpd.nsg13_lv_pmos n.xdut.xcore.xgyrator.xpg1.nsg13_lv_pmos )
set devices = ( $devices n.xdut.xcore.xgyrator.xpg2.nsg13_lv_pmos n.xdut.xcore.xgyrator.xpm.nsg13_lv_pmos )
* buffer
set devices = ( $devices n.xdut.xcore.xbuffer.xmf.nsg13_lv_nmos n.xdut.xcore.xbuffer.xmb.nsg13_lv_nmos n.xdut.xcore.xbuffer.xms.nsg13_lv_nmos )
* bias_cgm
set devices = ( $devices n.xdut.xbias.xm1.nsg13_lv_nmos n.xdut.xbias.xm2.nsg13_lv_nmos n.xdut.xbias.xm3.nsg13_lv_pmos )
set devices = ( $devices n.xdut.xbias.xm4.nsg13_lv_pmos n.xdut.xbias.xm5.nsg13_lv_pmos n.xdut.xbias.xm6.nsg13_lv_pmos )
set devices = ( $devices n.xdut.xbias.xms1.nsg13_lv_nmos )
set devices = ( $devices n.xdut.xbias.xmsn.nsg13_lv_nmos n.xdut.xbias.xmsp.nsg13_lv_pmos n.xdut.xbias.xmq.nsg13_lv_pmos )
set devices = ( $devices n.xdut.xbias.xmqn.nsg13_lv_nmos n.xdut.xbias.xmt.nsg13_lv_pmos n.xdut.xbias.xma.nsg13_lv_pmos )
set devices = ( $devices n.xdut.xbias.xmb.nsg13_lv_pmos n.xdut.xbias.xmla.nsg13_lv_nmos n.xdut.xbias.xmlb.nsg13_lv_nmos )
set devices = ( $devices n.xdut.xbias.xmn2.nsg13_lv_nmos n.xdut.xbias.xmpd.nsg13_lv_pmos n.xdut.xbias.xmp.nsg13_lv_pmos )
set devices = ( $devices n.xdut.xbias.xmpi.nsg13_lv_pmos n.xdut.xbias.xmpr.nsg13_lv_pmos n.xdut.xbias.xmrc.nsg13_lv_nmos )
set devices = ( $devices n.xdut.xbias.xmpib.nsg13_lv_pmos n.xdut.xbias.xmprb.nsg13_lv_pmos n.xdut.xbias.xmpsb.nsg13_lv_pmos )
set devices = ( $devices n.xdut.xbias.xmps.nsg13_lv_pmos n.xdut.xbias.xmrd.nsg13_lv_nmos n.xdut.xbias.xmrs.nsg13_lv_nmos )
set devices = ( $devices n.xdut.xbias.xmf.nsg13_lv_nmos )
set devices = ( $devices n.xdut.xbias.xmp1.nsg13_lv_pmos n.xdut.xbias.xmp2.nsg13_lv_pmos n.xdut.xbias.xmg.nsg13_lv_pmos )
set devices = ( $devices n.xdut.xbias.xmsa.nsg13_lv_pmos n.xdut.xbias.xmsb.nsg13_lv_nmos n.xdut.xbias.xmsu.nsg13_lv_pmos )
set devices = ( $devices n.xdut.xbias.xmxa.nsg13_lv_nmos n.xdut.xbias.xmxb.nsg13_lv_nmos n.xdut.xbias.xmxla.nsg13_lv_pmos )
set devices = ( $devices n.xdut.xbias.xmxlb.nsg13_lv_pmos n.xdut.xbias.xmxt.nsg13_lv_nmos n.xdut.xbias.xmc.nsg13_lv_pmos )
set devices = ( $devices n.xdut.xbias.xmpa.nsg13_lv_pmos n.xdut.xbias.xmpk1.nsg13_lv_pmos n.xdut.xbias.xmpk2.nsg13_lv_pmos )
set devices = ( $devices n.xdut.xbias.xmpc.nsg13_lv_pmos n.xdut.xbias.xmk.nsg13_lv_nmos n.xdut.xbias.xmdd.nsg13_lv_pmos )
set devices = ( $devices n.xdut.xbias.xmdo.nsg13_lv_pmos )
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
