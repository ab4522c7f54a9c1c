* bias: written by kabquadsizer build from src/cells/bias.rs, do not edit
.subckt bias ibias vcm vbcm vdda vssa
XMB0 t0 ibias vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=4
XMBJ_0 ibias vcm t0 vssa sky130_fd_pr__nfet_01v8 W=2 L=0.5
XMBJ_1 t0 vcm ibias vssa sky130_fd_pr__nfet_01v8 W=2 L=0.5
XMB1 t1 ibias vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=4
XMBI_0 xr vcm t1 vssa sky130_fd_pr__nfet_01v8 W=2 L=0.5
XMBI_1 t1 vcm xr vssa sky130_fd_pr__nfet_01v8 W=2 L=0.5
XMB2_0 xr xr vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XMB2_1 vdda xr xr vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XMB2_2 xr xr vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XMB2_3 vdda xr xr vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XMB2_4 xr xr vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XMB2_5 vdda xr xr vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XMB2_6 xr xr vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XMB3_0 vbcm xr vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XMB3_1 vdda xr vbcm vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XMS0 vbcm vbcm n1 vssa sky130_fd_pr__nfet_01v8 W=2 L=8
XMS1 n1 vbcm n2 vssa sky130_fd_pr__nfet_01v8 W=2 L=8
XMS2 n2 vbcm n3 vssa sky130_fd_pr__nfet_01v8 W=2 L=8
XMS3 n3 vbcm n4 vssa sky130_fd_pr__nfet_01v8 W=2 L=8
XMS4 n4 vbcm n5 vssa sky130_fd_pr__nfet_01v8 W=2 L=8
XMS5 n5 vbcm n6 vssa sky130_fd_pr__nfet_01v8 W=2 L=8
XMS6 n6 vbcm n7 vssa sky130_fd_pr__nfet_01v8 W=2 L=8
XMS7 n7 vbcm n8 vssa sky130_fd_pr__nfet_01v8 W=2 L=8
XMS8 n8 vbcm n9 vssa sky130_fd_pr__nfet_01v8 W=2 L=8
XMS9 n9 vbcm n10 vssa sky130_fd_pr__nfet_01v8 W=2 L=8
XMS10 n10 vbcm n11 vssa sky130_fd_pr__nfet_01v8 W=2 L=8
XMS11 n11 vbcm vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=8
.ends bias
