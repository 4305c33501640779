* huia-front: T/R switch, LNA core, bias, detector and mode control

* the RF chain with its switch gates and detector enable as ports
.subckt huia_rf ANT TX RX DET TUNE0 TUNE1 TUNE2 GTX GTXSH GRX GRXSH GLB DET_EN VDD VSS
xsw TX ANT rxs GTX GTXSH GRX GRXSH GLB VSS tr_switch
xcore rxs RX vgcg icg igm igyr ibuf TUNE0 TUNE1 TUNE2 VDD VSS lna_core
xbias vgcg icg igm igyr ibuf idet VDD VSS bias_cgm
xdet RX DET DET_EN idet VDD VSS detector
.ends huia_rf

* the whole IP
.subckt huia_front ANT TX RX DET MODE0 MODE1 TUNE0 TUNE1 TUNE2 CLK RST_N VDD VSS
* The RF chain comes first, so that a mismatch sample draws its devices in the same order
* as in the benches of huia_rf alone.
xrf ANT TX RX DET TUNE0 TUNE1 TUNE2 gtx gtxsh grx grxsh glb det_en VDD VSS huia_rf
xctrl CLK RST_N MODE0 MODE1 gtx gtxsh grx grxsh glb det_en VDD VSS huia_ctrl
.ends huia_front
