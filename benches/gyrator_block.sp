gyrator_block: the gyrator on a stand-in tank, every code, with noise at the code nearest 2.45 GHz
* Runs in about 10 s at one corner on one core.

* the rest of the tank: lna_input's feed, its side of the tank and the follower's gate
vdd vdd 0 {vdd}
vfeed vdd feed 0
xfeed feed tank 0 rppd w=8e-6 l=6.8e-6 m=1 b=0
xclna tank 0 cap_cmim w=8.94e-6 l=8.94e-6 m=1
xcbuf tank 0 cap_cmim w=5.77e-6 l=5.77e-6 m=1

* gm_t and gm_c's 2.1 mA, a long-channel sink
isink 0 sinkg dc 2.1m
xsinkd sinkg sinkg 0 0 sg13_lv_nmos w=100u l=1u ng=20 m=1
vsink tank sinkd 0
xsink sinkd sinkg 0 0 sg13_lv_nmos w=100u l=1u ng=20 m=1

* IGYR from a 20 uA pMOS mirror
iref pref 0 dc 20u
xpref pref pref vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=1
xpout igyr_src pref vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=1
vigyr igyr_src igyr 0

* trim code
.param code=3
vtune0 tune0 0 {vdd*(code - 2*floor(code/2))}
vtune1 tune1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtune2 tune2 0 {vdd*floor(code/4)}

vgyr vdd vdd_gyr 0
xg tank tune0 tune1 tune2 igyr vdd_gyr 0 gyrator
itest 0 tank dc 0 ac 1

.control
save v(tank) i(vgyr) i(vfeed) i(vsink) i(vigyr)
let code = 0
let best = -1
let best_miss = 1e12
while code < 8
  set step = "$&code"
  alterparam code = $&code
  reset
  op
  * supply current: the VDD pin, IGYR and the pair's share of the feed
  let supply = i(vgyr) + i(vigyr) + i(vfeed) - i(vsink)
  wrdata supply{$step}.txt supply
  ac lin 751 0.5g 8g
  wrdata z{$step}.txt v(tank)
  meas ac f0_now when vp(tank)=0 fall=1
  let miss = abs(f0_now - 2.45e9)
  set miss_text = "$&miss"
  setplot const
  let miss_code = $miss_text
  if miss_code < best_miss
    let best_miss = miss_code
    let best = code
  end
  let code = code + 1
end
echo "code = $&best"

* the default sparse solver, since KLU breaks .noise
alterparam code = $&best
reset
noise v(tank) itest lin 1 2.45g 2.45g 1
print all > noise.txt
.endc
.end
