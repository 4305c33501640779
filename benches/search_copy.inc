* a logic-free copy of the RF chain for the trim search, held in RX by kit buffers and
* loaded as the chain is; the deck switches its supply off before the transient
xsearch search_ant search_tx search_rx search_det tune0 tune1 tune2
+ search_gtx search_gtxsh search_grx search_grxsh search_glb search_den vsearch 0 huia_rf
vsearch vsearch 0 {vdd}
vsearch_ant search_src 0 dc 0 ac 1
rsearch_ant search_src search_ant 50
csearch_pad search_ant 0 0.2p
rsearch_tx search_tx 0 50
csearch_rx search_rx 0 150f
rsearch_rx search_rx 0 2k
csearch_det search_det 0 1p
rsearch_det search_det 0 1meg

vsearch_high search_high 0 {vdd}
xsearch_gtx search_gtx 0 vdrv 0 sg13g2_buf_1
xsearch_gtxsh search_gtxsh search_high vdrv 0 sg13g2_buf_1
xsearch_grx search_grx search_high vdrv 0 sg13g2_buf_1
xsearch_grxsh search_grxsh 0 vdrv 0 sg13g2_buf_1
xsearch_glb search_glb 0 vdrv 0 sg13g2_buf_1
xsearch_den search_den 0 vdrv 0 sg13g2_buf_1
