* ota: written by kabquadsizer build from src/cells/ota.rs, do not edit
.subckt ota inp inn outp outn vcmfb vbn vdda vssa
XM0_0 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=4
XM0_1 vssa vbn tail vssa sky130_fd_pr__nfet_01v8 W=2 L=4
XM0_2 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=4
XM0_3 vssa vbn tail vssa sky130_fd_pr__nfet_01v8 W=2 L=4
XM1A_0 xa inp tail vssa sky130_fd_pr__nfet_01v8 W=2 L=0.5
XM1A_1 tail inp xa vssa sky130_fd_pr__nfet_01v8 W=2 L=0.5
XM1A_2 xa inp tail vssa sky130_fd_pr__nfet_01v8 W=2 L=0.5
XM1A_3 tail inp xa vssa sky130_fd_pr__nfet_01v8 W=2 L=0.5
XM3A_0 xa xa vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XM3A_1 vdda xa xa vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XM3A_2 xa xa vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XM3A_3 vdda xa xa vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XM4A_0 xa xb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XM4A_1 vdda xb xa vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XM4A_2 xa xb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XM5A_0 outp xa vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XM5A_1 vdda xa outp vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XM5A_2 outp xa vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XM5A_3 vdda xa outp vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XM5A_4 outp xa vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XM5A_5 vdda xa outp vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XM5A_6 outp xa vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XM5A_7 vdda xa outp vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XM5A_8 outp xa vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XM5A_9 vdda xa outp vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XM5A_10 outp xa vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XM5A_11 vdda xa outp vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XM5A_12 outp xa vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XM6A outp vcmfb vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=8
XMZA0 za1 vdda xa vssa sky130_fd_pr__nfet_01v8 W=2 L=8
XMZA1 za2 vdda za1 vssa sky130_fd_pr__nfet_01v8 W=2 L=8
XMZA2 za3 vdda za2 vssa sky130_fd_pr__nfet_01v8 W=2 L=8
XMZA3 za vdda za3 vssa sky130_fd_pr__nfet_01v8 W=2 L=8
XCCA0 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA1 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA2 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA3 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA4 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA5 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA6 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA7 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA8 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA9 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA10 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA11 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA12 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA13 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA14 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA15 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA16 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA17 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA18 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA19 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA20 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA21 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA22 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA23 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA24 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA25 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA26 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA27 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA28 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA29 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA30 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA31 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA32 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA33 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA34 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA35 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA36 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA37 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA38 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA39 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA40 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA41 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA42 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA43 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA44 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA45 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA46 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA47 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA48 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA49 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA50 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA51 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA52 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA53 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA54 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA55 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA56 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCA57 za outp sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XM1B_0 xb inn tail vssa sky130_fd_pr__nfet_01v8 W=2 L=0.5
XM1B_1 tail inn xb vssa sky130_fd_pr__nfet_01v8 W=2 L=0.5
XM1B_2 xb inn tail vssa sky130_fd_pr__nfet_01v8 W=2 L=0.5
XM1B_3 tail inn xb vssa sky130_fd_pr__nfet_01v8 W=2 L=0.5
XM3B_0 xb xb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XM3B_1 vdda xb xb vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XM3B_2 xb xb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XM3B_3 vdda xb xb vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XM4B_0 xb xa vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XM4B_1 vdda xa xb vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XM4B_2 xb xa vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XM5B_0 outn xb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XM5B_1 vdda xb outn vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XM5B_2 outn xb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XM5B_3 vdda xb outn vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XM5B_4 outn xb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XM5B_5 vdda xb outn vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XM5B_6 outn xb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XM5B_7 vdda xb outn vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XM5B_8 outn xb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XM5B_9 vdda xb outn vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XM5B_10 outn xb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XM5B_11 vdda xb outn vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XM5B_12 outn xb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XM6B outn vcmfb vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=8
XMZB0 zb1 vdda xb vssa sky130_fd_pr__nfet_01v8 W=2 L=8
XMZB1 zb2 vdda zb1 vssa sky130_fd_pr__nfet_01v8 W=2 L=8
XMZB2 zb3 vdda zb2 vssa sky130_fd_pr__nfet_01v8 W=2 L=8
XMZB3 zb vdda zb3 vssa sky130_fd_pr__nfet_01v8 W=2 L=8
XCCB0 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB1 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB2 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB3 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB4 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB5 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB6 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB7 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB8 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB9 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB10 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB11 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB12 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB13 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB14 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB15 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB16 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB17 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB18 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB19 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB20 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB21 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB22 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB23 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB24 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB25 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB26 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB27 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB28 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB29 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB30 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB31 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB32 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB33 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB34 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB35 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB36 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB37 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB38 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB39 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB40 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB41 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB42 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB43 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB44 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB45 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB46 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB47 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB48 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB49 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB50 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB51 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB52 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB53 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB54 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB55 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB56 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCCB57 zb outn sky130_fd_pr__cap_mim_m3_1 W=5 L=5
.ends ota
