* switch gates and detector enable held at the RX state by kit buffers,
* as the control logic's output cells hold them
vgtx gtx_in 0 0
vgtxsh gtxsh_in 0 {vdd}
vgrx grx_in 0 {vdd}
vgrxsh grxsh_in 0 0
vglb glb_in 0 0
vden den_in 0 0
xgtx gtx gtx_in vdrv 0 sg13g2_buf_1
xgtxsh gtxsh gtxsh_in vdrv 0 sg13g2_buf_1
xgrx grx grx_in vdrv 0 sg13g2_buf_1
xgrxsh grxsh grxsh_in vdrv 0 sg13g2_buf_1
xglb glb glb_in vdrv 0 sg13g2_buf_1
xden den den_in vdrv 0 sg13g2_buf_1
