* biquad: written by kabquadsizer build from src/cells/biquad.rs, do not edit
.subckt biquad inp inn outp outn vcm ibias clk vdda vssa vddd
XBIAS ibias vcm vbcm vdda vssa bias
XCLKGEN clk p1 p1b p1d p1db p2 p2b p2d p2db vddd vssa clkgen
XOTA1 vg1n vg1p v1p v1n vcmfb1 ibias vdda vssa ota
XOTA2 vg2n vg2p outp outn vcmfb2 ibias vdda vssa ota
XCMFB1 v1p v1n vcmfb1 vcm vbcm p1 p1b p2 p2b vdda vssa cmfb
XCMFB2 outp outn vcmfb2 vcm vbcm p1 p1b p2 p2b vdda vssa cmfb
XCAPARRAY1 vg1p v1p vg1n v1n vg1p outp vg1n outn c6p_top c6p_bot c6n_top c6n_bot vssa caparray1
XCAPARRAY2 vg2p outp vg2n outn c7p_top c7p_bot c7n_top c7n_bot c8p_top c8p_bot c8n_top c8n_bot vssa caparray2
XS6P_IN_0 c6p_bot outp p1d p1db vdda vssa tgate
XS6P_VG_0 c6p_top vg1p p1 p1b vdda vssa tgate
XS6P_BC_0 c6p_bot vcm p2d p2db vdda vssa tgate
XS6P_TC_0 c6p_top vcm p2 p2b vdda vssa tgate
XS7P_IN_0 c7p_bot inp p1d p1db vdda vssa tgate
XS7P_TC_0 c7p_top vcm p1 p1b vdda vssa tgate
XS7P_BC_0 c7p_bot vcm p2d p2db vdda vssa tgate
XS7P_VG_0 c7p_top vg2p p2 p2b vdda vssa tgate
XS8P_IN_0 c8p_bot v1p p1d p1db vdda vssa tgate
XS8P_TC_0 c8p_top vcm p1 p1b vdda vssa tgate
XS8P_BC_0 c8p_bot vcm p2d p2db vdda vssa tgate
XS8P_VG_0 c8p_top vg2p p2 p2b vdda vssa tgate
XS6N_IN_0 c6n_bot outn p1d p1db vdda vssa tgate
XS6N_VG_0 c6n_top vg1n p1 p1b vdda vssa tgate
XS6N_BC_0 c6n_bot vcm p2d p2db vdda vssa tgate
XS6N_TC_0 c6n_top vcm p2 p2b vdda vssa tgate
XS7N_IN_0 c7n_bot inn p1d p1db vdda vssa tgate
XS7N_TC_0 c7n_top vcm p1 p1b vdda vssa tgate
XS7N_BC_0 c7n_bot vcm p2d p2db vdda vssa tgate
XS7N_VG_0 c7n_top vg2n p2 p2b vdda vssa tgate
XS8N_IN_0 c8n_bot v1n p1d p1db vdda vssa tgate
XS8N_TC_0 c8n_top vcm p1 p1b vdda vssa tgate
XS8N_BC_0 c8n_bot vcm p2d p2db vdda vssa tgate
XS8N_VG_0 c8n_top vg2n p2 p2b vdda vssa tgate
.ends biquad
