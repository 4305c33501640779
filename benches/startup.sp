startup: whole chain powered from 0 V by ramps of 10 ns, 10 us and 10 ms, against a forced start
* Runs in about 150 s at one corner on one core.
.include ../spice/huia_front.spice
.include ../spice/lna_core.spice
.include $ROOT/build/ctrl/huia_ctrl.spice
.param tramp=10n

* ramped chain; its logic is held in reset by kit buffers on the same supply
vramp ramp 0 pwl(0 0 {tramp} {vdd} 1 {vdd})
xramped ant1 tx1 rx1 det1 lo1 lo1 lo1 lo1 lo1 lo1 lo1 ramp 0 huia_front
xlow1 lo1 0 ramp 0 sg13g2_buf_1
rant1 ant1 0 50
rtx1 tx1 0 50
crx1 rx1 0 150f
rrx1 rx1 0 2k
cdet1 det1 0 1p
rdet1 det1 0 1meg

* forced chain: steady supply, the bias loop and its start-up latch set running by .ic
vsteady steady 0 {vdd}
xforced ant2 tx2 rx2 det2 lo2 lo2 lo2 lo2 lo2 lo2 lo2 steady 0 huia_front
xlow2 lo2 0 steady 0 sg13g2_buf_1
rant2 ant2 0 50
rtx2 tx2 0 50
crx2 rx2 0 150f
rrx2 rx2 0 2k
cdet2 det2 0 1p
rdet2 det2 0 1meg
.ic v(xforced.xrf.xbias.nb)=0.5 v(xforced.xrf.xbias.pb)={vdd-0.6} v(xforced.xrf.xbias.s)=0 v(xforced.xrf.xbias.q)={vdd}
* the HBT cell set running too
.ic v(xforced.xrf.xbias.pg)={vdd-0.55} v(xforced.xrf.xbias.x)=0.8 v(xforced.xrf.xbias.er)=0.055

.control
save v(xramped.xrf.xbias.nr) v(xforced.xrf.xbias.nr) v(xramped.xrf.xbias.vs) v(xforced.xrf.xbias.vs)
+ v(xramped.xrf.xbias.er) v(xforced.xrf.xbias.er)
let worst = 0
let worst_hbt = 0
let slowest = 0
let failed = 0
foreach ramp 10n 10u 10m
  alterparam tramp = $ramp
  reset
  * every ramp's first step is 0.2 ns: with uic the forced chain starts from its .ic at full
  * supply, and a longer first step there stalls at the first time point
  set step = 2n
  if $ramp eq 10n
    set stop = 3u
    set limit = 2n
  end
  if $ramp eq 10u
    set stop = 15u
    set limit = 20n
  end
  if $ramp eq 10m
    set stop = 10.01m
    set limit = 5u
  end

  * a ramp counts only where a full transient set these afresh; a failed run leaves them so
  setplot const
  let valid_now = 0
  let err_now = 0
  let err_hbt_now = 0
  let t_on_now = 0
  * uic: at t = 0 the ramped chain's supply is 0 V, so its every node is at 0 V, and the forced
  * chain starts from its .ic. An op here fails at ss_cold, where the unpowered chain's HBT nodes
  * have no conductance to speak of.
  tran $step $stop 0 $limit uic
  strcmp _same $curplot const
  if $_same eq 0
    echo "ramp $ramp: the transient gave no data"
    let failed = failed + 1
    continue
  end
  let last = length(time) - 1

  * core current by the drop across the beta multiplier's resistor, CG current by the replica's,
  * HBT cell current by the drop across R1
  let core = v(xramped.xrf.xbias.nr)[last]
  let core_ref = v(xforced.xrf.xbias.nr)[last]
  let replica = v(xramped.xrf.xbias.vs)[last]
  let replica_ref = v(xforced.xrf.xbias.vs)[last]
  let err_core = 100 * abs(core - core_ref) / core_ref
  let err_replica = 100 * abs(replica - replica_ref) / replica_ref
  let hbt = v(xramped.xrf.xbias.er)[last]
  let hbt_ref = v(xforced.xrf.xbias.er)[last]
  let err_hbt = 100 * abs(hbt - hbt_ref) / hbt_ref
  let err = err_core
  if err_replica > err
    let err = err_replica
  end
  if err_hbt > err
    let err = err_hbt
  end

  * start-up time: from the end of the ramp to 95 % of the forced core current
  let above = v(xramped.xrf.xbias.nr) ge 0.95 * core_ref
  let candidates = time + (1 - above) * 1
  let t_on = vecmin(candidates) - $ramp
  if t_on < 0
    let t_on = 0
  end
  if vecmin(candidates) > time[last]
    let t_on = time[last] - $ramp
    echo "ramp $ramp: core current never reached 95 % of the forced start"
  end
  echo "ramp $ramp: err_core $&err_core %, err_replica $&err_replica %, err_hbt $&err_hbt %, t_on $&t_on s"
  set err_text = "$&err"
  set err_hbt_text = "$&err_hbt"
  set t_on_text = "$&t_on"
  let valid = (time[last] ge 0.999 * $stop) * (err ge 0) * (err_hbt ge 0) * (err lt 1e6)
  set valid_text = "$&valid"
  setplot const
  let valid_now = $valid_text
  if valid_now lt 1
    echo "ramp $ramp: the transient stopped before $stop"
    let failed = failed + 1
    continue
  end
  let err_now = $err_text
  let err_hbt_now = $err_hbt_text
  let t_on_now = $t_on_text
  if err_now > worst
    let worst = err_now
  end
  if err_hbt_now > worst_hbt
    let worst_hbt = err_hbt_now
  end
  if t_on_now > slowest
    let slowest = t_on_now
  end
end
* a ramp without data prints no figure, so that the row reads as not measured
if failed > 0
  echo "$&failed ramps gave no data: err_pct, err_hbt_pct and t_start_us not measured"
else
  let err_pct = worst
  let err_hbt_pct = worst_hbt
  let t_start_us = slowest * 1e6
  echo "err_pct = $&err_pct"
  echo "err_hbt_pct = $&err_hbt_pct"
  echo "t_start_us = $&t_start_us"
end
.endc
.end
