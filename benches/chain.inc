* ports and loads around the whole chain, and the trim code through kit buffers

* antenna port, pad and ESD
rant ant_src ant 50
cpad ant 0 0.2p

* PA port
rtx tx_src tx 50

* mixer input (its own noise is not the front end's) and test pad
crx rx 0 150f
rrx rx 0 2k noisy=0
cdet det 0 1p
rdet det 0 1meg

* trim code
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

vdd vdd 0 {vdd}
* bench drivers have their own supply, so that vdd feeds the IP alone
vdrv vdrv 0 {vdd}
