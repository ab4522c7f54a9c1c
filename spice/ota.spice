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
XMZA_0 za zg xa xa sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMZA_1 xa zg za xa sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMZA_2 za zg xa xa sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMZA_3 xa zg za xa sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMZA_4 za zg xa xa sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMZA_5 xa zg za xa sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMZA_6 za zg xa xa sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMZA_7 xa zg za xa sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMZA_8 za zg xa xa sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMZA_9 xa zg za xa sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMZA_10 za zg xa xa sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMZA_11 xa zg za xa sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMZA_12 za zg xa xa sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMZA_13 xa zg za xa sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMZA_14 za zg xa xa sky130_fd_pr__pfet_01v8 W=2 L=0.5
XCCA0 za outp sky130_fd_pr__cap_mim_m3_1 W=19 L=19
XCCA1 za outp sky130_fd_pr__cap_mim_m3_1 W=19 L=19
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
XMZB_0 zb zg xb xb sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMZB_1 xb zg zb xb sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMZB_2 zb zg xb xb sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMZB_3 xb zg zb xb sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMZB_4 zb zg xb xb sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMZB_5 xb zg zb xb sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMZB_6 zb zg xb xb sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMZB_7 xb zg zb xb sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMZB_8 zb zg xb xb sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMZB_9 xb zg zb xb sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMZB_10 zb zg xb xb sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMZB_11 xb zg zb xb sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMZB_12 zb zg xb xb sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMZB_13 xb zg zb xb sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMZB_14 zb zg xb xb sky130_fd_pr__pfet_01v8 W=2 L=0.5
XCCB0 zb outn sky130_fd_pr__cap_mim_m3_1 W=19 L=19
XCCB1 zb outn sky130_fd_pr__cap_mim_m3_1 W=19 L=19
XMRO_0 zr zr vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XMRO_1 vdda zr zr vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XMRO_2 zr zr vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XMRO_3 vdda zr zr vdda sky130_fd_pr__pfet_01v8 W=2 L=2
XMRZ_0 zg zg zr zr sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMRZ_1 zr zg zg zr sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMRZ_2 zg zg zr zr sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMRZ_3 zr zg zg zr sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMRZ_4 zg zg zr zr sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMRZ_5 zr zg zg zr sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMRZ_6 zg zg zr zr sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMRZ_7 zr zg zg zr sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMRZ_8 zg zg zr zr sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMRZ_9 zr zg zg zr sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMRZ_10 zg zg zr zr sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMRZ_11 zr zg zg zr sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMRZ_12 zg zg zr zr sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMRZ_13 zr zg zg zr sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMRZ_14 zg zg zr zr sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMRS zg vbn vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=4
.ends ota
