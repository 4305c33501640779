det_law: detector with its bias cell, RX tone off, then at two levels 3 dB apart
* Runs in about 30 s at one corner on one core.

xbias vgcg icg igm igyr ibuf idet vdd 0 bias_cgm
xdet rx det en idet vddd 0 detector
vdd vdd 0 {vdd}
vddd vddd vdd dc 0

* IGM's load: the diode of gm_c and gm_t in lna_input
xdgm igm igm 0 0 npn13G2 Nx=1

* the gyrator's and the follower's bias inputs
xmgyr igyr igyr 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xmbuf ibuf ibuf 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
cgcg vgcg 0 1p

* pad
cdet det 0 1p
rdet det 0 1meg

* RX: 13.5 mV from 50 ns, the chain's output at -40 dBm and 12.6 dB, then 19.1 mV from 250 ns
ven en 0 {vdd}
brx rx_src 0 v = 13.5m*sin(6.283185307*2.45g*time)*((time > 50n) + 0.4142*(time > 250n))
rrx rx_src rx 100
crx rx 0 150f

.option method=trap
.control
save v(det) i(vddd)
tran 10p 450n 0 20p
meas tran det_off avg v(det) from=30n to=50n
meas tran det_on1 avg v(det) from=230n to=250n
meas tran det_on2 avg v(det) from=430n to=450n
meas tran idd avg i(vddd) from=30n to=50n
let ddet_mv = 1000*(det_on1 - det_off)
let ddet_3db_mv = 1000*(det_on2 - det_off)
let law_db = 10*log10(ddet_3db_mv/ddet_mv)
* settling: the time from the tone's start until DET has made 63 % of its change (the time
* constant of a single pole); a one-point log fails where DET settles within the window
let det_63 = det_off + 0.632*(det_on1 - det_off)
meas tran t_63 when v(det)=$&det_63 rise=1 from=50n
let tau_ns = 1e9*(t_63 - 50n)
let idd_ua = -1e6*idd
echo "ddet_mv = $&ddet_mv"
echo "ddet_3db_mv = $&ddet_3db_mv"
echo "law_db = $&law_db"
echo "tau_ns = $&tau_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
