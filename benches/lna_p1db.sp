lna_p1db: LNA core with its bias cell from a 50 ohm source at RXS, input 1 dB compression at 2.45 GHz
* Runs in about 25 s at one corner on one core.
.include ../spice/lna_core.spice

xcore rxs rx vgcg icg igm igyr ibuf tune0 tune1 tune2 vdd 0 lna_core
xbias vgcg icg igm igyr ibuf idet vdd 0 bias_cgm
* the detector's bias branch stays loaded as in the chain
xdet rx det den idet vdd 0 detector
vden den_in 0 0
xden den den_in vdrv 0 sg13g2_buf_1
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* source with the switch and pad capacitance it sees through the switch
.param emf=2m
vsrc src 0 dc 0 ac 1 sin(0 {emf} 2.45g 0)
rsrc src rxs 50
csw rxs 0 0.4p
crx rx 0 150f
rrx rx 0 2k
cdet det 0 1p
rdet det 0 1meg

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
save v(rx) v(src)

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

* EMF from -50 to -14 dBm available, in 3 dB steps
let level = 0
while level < 13
  let emf_now = 2m*10^(level*3/20)
  alterparam emf = $&emf_now
  reset
  tran 5p 12n 0 10p
  set file = lna{$&level}.txt
  wrdata $file v(src) v(rx)
  setplot const
  let level = level + 1
end
.endc
.end
