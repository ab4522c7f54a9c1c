* biquad block cut down to its OTAs and capacitor arrays
.subckt biquad inp inn outp outn vcm vdda vssa
XCAPARRAY1 vg1p v1p vg1n v1n vg1p outp vg1n outn c6p_top c6p_bot c6n_top c6n_bot vssa caparray1
XCAPARRAY2 vg2p outp vg2n outn c7p_top c7p_bot c7n_top c7n_bot c8p_top c8p_bot c8n_top c8n_bot vssa caparray2
XOTA1 vg1n vg1p v1p v1n vcmfb1 ibias vdda vssa ota
XOTA2 vg2n vg2p outp outn vcmfb2 ibias vdda vssa ota
.ends biquad

.subckt caparray1 c4p_top c4p_bot c4n_top c4n_bot c3p_top c3p_bot c3n_top c3n_bot c6p_top c6p_bot c6n_top c6n_bot vssa
.ends caparray1

.subckt caparray2 c2p_top c2p_bot c2n_top c2n_bot c7p_top c7p_bot c7n_top c7n_bot c8p_top c8p_bot c8n_top c8n_bot vssa
.ends caparray2
