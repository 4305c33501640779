* LNA core: noise-cancelling common-gate input, gyrator tank and follower

.subckt lna_core RXS RX VGCG ICG IGM IGYR IBUF TUNE0 TUNE1 TUNE2 VDD VSS
xinput RXS TANK VGCG ICG IGM VDD VSS lna_input
xgyrator TANK TUNE0 TUNE1 TUNE2 IGYR VDD VSS gyrator
xbuffer TANK RX IBUF VDD VSS buffer
.ends lna_core
