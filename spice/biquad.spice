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

* caparray1: written by kabquadsizer build from src/cells/caparray.rs, do not edit
.subckt caparray1 c4p_top c4p_bot c4n_top c4n_bot c3p_top c3p_bot c3n_top c3n_bot c6p_top c6p_bot c6n_top c6n_bot vssa
XD0 vssa vssa mimunit
XD1 vssa vssa mimunit
XD2 vssa vssa mimunit
XD3 vssa vssa mimunit
XD4 vssa vssa mimunit
XD5 vssa vssa mimunit
XD6 vssa vssa mimunit
XD7 vssa vssa mimunit
XD8 vssa vssa mimunit
XD9 vssa vssa mimunit
XD10 vssa vssa mimunit
XD11 vssa vssa mimunit
XD12 vssa vssa mimunit
XD13 vssa vssa mimunit
XD14 vssa vssa mimunit
XD15 vssa vssa mimunit
XD16 vssa vssa mimunit
XD17 vssa vssa mimunit
XD18 vssa vssa mimunit
XD19 vssa vssa mimunit
XC3P_0 c3p_top c3p_bot mimunit
XC3P_1 c3p_top c3p_bot mimunit
XC3P_2 c3p_top c3p_bot mimunit
XC3P_3 c3p_top c3p_bot mimunit
XC3P_4 c3p_top c3p_bot mimunit
XC4P_0 c4p_top c4p_bot mimunit
XC4P_1 c4p_top c4p_bot mimunit
XC4N_0 c4n_top c4n_bot mimunit
XC4N_1 c4n_top c4n_bot mimunit
XC3N_0 c3n_top c3n_bot mimunit
XC3N_1 c3n_top c3n_bot mimunit
XC3N_2 c3n_top c3n_bot mimunit
XC3N_3 c3n_top c3n_bot mimunit
XC3N_4 c3n_top c3n_bot mimunit
XD20 vssa vssa mimunit
XD21 vssa vssa mimunit
XD22 vssa vssa mimunit
XC3P_5 c3p_top c3p_bot mimunit
XC3P_6 c3p_top c3p_bot mimunit
XC3P_7 c3p_top c3p_bot mimunit
XC3P_8 c3p_top c3p_bot mimunit
XC4P_2 c4p_top c4p_bot mimunit
XC4P_3 c4p_top c4p_bot mimunit
XC4P_4 c4p_top c4p_bot mimunit
XC4P_5 c4p_top c4p_bot mimunit
XC4N_2 c4n_top c4n_bot mimunit
XC4N_3 c4n_top c4n_bot mimunit
XC4N_4 c4n_top c4n_bot mimunit
XC4N_5 c4n_top c4n_bot mimunit
XC3N_5 c3n_top c3n_bot mimunit
XC3N_6 c3n_top c3n_bot mimunit
XC3N_7 c3n_top c3n_bot mimunit
XC3N_8 c3n_top c3n_bot mimunit
XD23 vssa vssa mimunit
XD24 vssa vssa mimunit
XC3P_9 c3p_top c3p_bot mimunit
XC3P_10 c3p_top c3p_bot mimunit
XC3P_11 c3p_top c3p_bot mimunit
XC4P_6 c4p_top c4p_bot mimunit
XC4P_7 c4p_top c4p_bot mimunit
XC4P_8 c4p_top c4p_bot mimunit
XC4P_9 c4p_top c4p_bot mimunit
XC4P_10 c4p_top c4p_bot mimunit
XC4N_6 c4n_top c4n_bot mimunit
XC4N_7 c4n_top c4n_bot mimunit
XC4N_8 c4n_top c4n_bot mimunit
XC4N_9 c4n_top c4n_bot mimunit
XC4N_10 c4n_top c4n_bot mimunit
XC3N_9 c3n_top c3n_bot mimunit
XC3N_10 c3n_top c3n_bot mimunit
XC3N_11 c3n_top c3n_bot mimunit
XD25 vssa vssa mimunit
XD26 vssa vssa mimunit
XC3P_12 c3p_top c3p_bot mimunit
XC3P_13 c3p_top c3p_bot mimunit
XC3P_14 c3p_top c3p_bot mimunit
XC4P_11 c4p_top c4p_bot mimunit
XC4P_12 c4p_top c4p_bot mimunit
XC4P_13 c4p_top c4p_bot mimunit
XC6P_0 c6p_top c6p_bot mimunit
XC6P_1 c6p_top c6p_bot mimunit
XC6N_0 c6n_top c6n_bot mimunit
XC6N_1 c6n_top c6n_bot mimunit
XC4N_11 c4n_top c4n_bot mimunit
XC4N_12 c4n_top c4n_bot mimunit
XC4N_13 c4n_top c4n_bot mimunit
XC3N_12 c3n_top c3n_bot mimunit
XC3N_13 c3n_top c3n_bot mimunit
XC3N_14 c3n_top c3n_bot mimunit
XD27 vssa vssa mimunit
XD28 vssa vssa mimunit
XC3P_15 c3p_top c3p_bot mimunit
XC3P_16 c3p_top c3p_bot mimunit
XC4P_14 c4p_top c4p_bot mimunit
XC4P_15 c4p_top c4p_bot mimunit
XC4P_16 c4p_top c4p_bot mimunit
XC6P_2 c6p_top c6p_bot mimunit
XC6P_3 c6p_top c6p_bot mimunit
XC6P_4 c6p_top c6p_bot mimunit
XC6N_2 c6n_top c6n_bot mimunit
XC6N_3 c6n_top c6n_bot mimunit
XC6N_4 c6n_top c6n_bot mimunit
XC4N_14 c4n_top c4n_bot mimunit
XC4N_15 c4n_top c4n_bot mimunit
XC4N_16 c4n_top c4n_bot mimunit
XC3N_15 c3n_top c3n_bot mimunit
XC3N_16 c3n_top c3n_bot mimunit
XD29 vssa vssa mimunit
XD30 vssa vssa mimunit
XD31 vssa vssa mimunit
XD32 vssa vssa mimunit
XD33 vssa vssa mimunit
XD34 vssa vssa mimunit
XD35 vssa vssa mimunit
XC3N_17 c3n_top c3n_bot mimunit
XC4N_17 c4n_top c4n_bot mimunit
XC6N_5 c6n_top c6n_bot mimunit
XC6P_5 c6p_top c6p_bot mimunit
XC4P_17 c4p_top c4p_bot mimunit
XC3P_17 c3p_top c3p_bot mimunit
XD36 vssa vssa mimunit
XD37 vssa vssa mimunit
XD38 vssa vssa mimunit
XD39 vssa vssa mimunit
XD40 vssa vssa mimunit
XD41 vssa vssa mimunit
XD42 vssa vssa mimunit
XC3N_18 c3n_top c3n_bot mimunit
XC3N_19 c3n_top c3n_bot mimunit
XC4N_18 c4n_top c4n_bot mimunit
XC4N_19 c4n_top c4n_bot mimunit
XC4N_20 c4n_top c4n_bot mimunit
XC6N_6 c6n_top c6n_bot mimunit
XC6N_7 c6n_top c6n_bot mimunit
XC6N_8 c6n_top c6n_bot mimunit
XC6P_6 c6p_top c6p_bot mimunit
XC6P_7 c6p_top c6p_bot mimunit
XC6P_8 c6p_top c6p_bot mimunit
XC4P_18 c4p_top c4p_bot mimunit
XC4P_19 c4p_top c4p_bot mimunit
XC4P_20 c4p_top c4p_bot mimunit
XC3P_18 c3p_top c3p_bot mimunit
XC3P_19 c3p_top c3p_bot mimunit
XD43 vssa vssa mimunit
XD44 vssa vssa mimunit
XC3N_20 c3n_top c3n_bot mimunit
XC3N_21 c3n_top c3n_bot mimunit
XC3N_22 c3n_top c3n_bot mimunit
XC4N_21 c4n_top c4n_bot mimunit
XC4N_22 c4n_top c4n_bot mimunit
XC4N_23 c4n_top c4n_bot mimunit
XC6N_9 c6n_top c6n_bot mimunit
XC6N_10 c6n_top c6n_bot mimunit
XC6P_9 c6p_top c6p_bot mimunit
XC6P_10 c6p_top c6p_bot mimunit
XC4P_21 c4p_top c4p_bot mimunit
XC4P_22 c4p_top c4p_bot mimunit
XC4P_23 c4p_top c4p_bot mimunit
XC3P_20 c3p_top c3p_bot mimunit
XC3P_21 c3p_top c3p_bot mimunit
XC3P_22 c3p_top c3p_bot mimunit
XD45 vssa vssa mimunit
XD46 vssa vssa mimunit
XC3N_23 c3n_top c3n_bot mimunit
XC3N_24 c3n_top c3n_bot mimunit
XC3N_25 c3n_top c3n_bot mimunit
XC4N_24 c4n_top c4n_bot mimunit
XC4N_25 c4n_top c4n_bot mimunit
XC4N_26 c4n_top c4n_bot mimunit
XC4N_27 c4n_top c4n_bot mimunit
XC4N_28 c4n_top c4n_bot mimunit
XC4P_24 c4p_top c4p_bot mimunit
XC4P_25 c4p_top c4p_bot mimunit
XC4P_26 c4p_top c4p_bot mimunit
XC4P_27 c4p_top c4p_bot mimunit
XC4P_28 c4p_top c4p_bot mimunit
XC3P_23 c3p_top c3p_bot mimunit
XC3P_24 c3p_top c3p_bot mimunit
XC3P_25 c3p_top c3p_bot mimunit
XD47 vssa vssa mimunit
XD48 vssa vssa mimunit
XC3N_26 c3n_top c3n_bot mimunit
XC3N_27 c3n_top c3n_bot mimunit
XC3N_28 c3n_top c3n_bot mimunit
XC3N_29 c3n_top c3n_bot mimunit
XC4N_29 c4n_top c4n_bot mimunit
XC4N_30 c4n_top c4n_bot mimunit
XC4N_31 c4n_top c4n_bot mimunit
XC4N_32 c4n_top c4n_bot mimunit
XC4P_29 c4p_top c4p_bot mimunit
XC4P_30 c4p_top c4p_bot mimunit
XC4P_31 c4p_top c4p_bot mimunit
XC4P_32 c4p_top c4p_bot mimunit
XC3P_26 c3p_top c3p_bot mimunit
XC3P_27 c3p_top c3p_bot mimunit
XC3P_28 c3p_top c3p_bot mimunit
XC3P_29 c3p_top c3p_bot mimunit
XD49 vssa vssa mimunit
XD50 vssa vssa mimunit
XD51 vssa vssa mimunit
XC3N_30 c3n_top c3n_bot mimunit
XC3N_31 c3n_top c3n_bot mimunit
XC3N_32 c3n_top c3n_bot mimunit
XC3N_33 c3n_top c3n_bot mimunit
XC3N_34 c3n_top c3n_bot mimunit
XC4N_33 c4n_top c4n_bot mimunit
XC4N_34 c4n_top c4n_bot mimunit
XC4P_33 c4p_top c4p_bot mimunit
XC4P_34 c4p_top c4p_bot mimunit
XC3P_30 c3p_top c3p_bot mimunit
XC3P_31 c3p_top c3p_bot mimunit
XC3P_32 c3p_top c3p_bot mimunit
XC3P_33 c3p_top c3p_bot mimunit
XC3P_34 c3p_top c3p_bot mimunit
XD52 vssa vssa mimunit
XD53 vssa vssa mimunit
XD54 vssa vssa mimunit
XD55 vssa vssa mimunit
XD56 vssa vssa mimunit
XD57 vssa vssa mimunit
XD58 vssa vssa mimunit
XD59 vssa vssa mimunit
XD60 vssa vssa mimunit
XD61 vssa vssa mimunit
XD62 vssa vssa mimunit
XD63 vssa vssa mimunit
XD64 vssa vssa mimunit
XD65 vssa vssa mimunit
XD66 vssa vssa mimunit
XD67 vssa vssa mimunit
XD68 vssa vssa mimunit
XD69 vssa vssa mimunit
XD70 vssa vssa mimunit
XD71 vssa vssa mimunit
.ends caparray1

* caparray2: written by kabquadsizer build from src/cells/caparray.rs, do not edit
.subckt caparray2 c2p_top c2p_bot c2n_top c2n_bot c7p_top c7p_bot c7n_top c7n_bot c8p_top c8p_bot c8n_top c8n_bot vssa
XD0 vssa vssa mimunit
XD1 vssa vssa mimunit
XD2 vssa vssa mimunit
XD3 vssa vssa mimunit
XD4 vssa vssa mimunit
XD5 vssa vssa mimunit
XD6 vssa vssa mimunit
XD7 vssa vssa mimunit
XD8 vssa vssa mimunit
XD9 vssa vssa mimunit
XD10 vssa vssa mimunit
XD11 vssa vssa mimunit
XD12 vssa vssa mimunit
XD13 vssa vssa mimunit
XD14 vssa vssa mimunit
XD15 vssa vssa mimunit
XD16 vssa vssa mimunit
XD17 vssa vssa mimunit
XD18 vssa vssa mimunit
XC2P_0 c2p_top c2p_bot mimunit
XC2P_1 c2p_top c2p_bot mimunit
XC2P_2 c2p_top c2p_bot mimunit
XC2P_3 c2p_top c2p_bot mimunit
XC2P_4 c2p_top c2p_bot mimunit
XC2P_5 c2p_top c2p_bot mimunit
XC2P_6 c2p_top c2p_bot mimunit
XC2P_7 c2p_top c2p_bot mimunit
XC2N_0 c2n_top c2n_bot mimunit
XC2N_1 c2n_top c2n_bot mimunit
XC2N_2 c2n_top c2n_bot mimunit
XC2N_3 c2n_top c2n_bot mimunit
XC2N_4 c2n_top c2n_bot mimunit
XC2N_5 c2n_top c2n_bot mimunit
XC2N_6 c2n_top c2n_bot mimunit
XC2N_7 c2n_top c2n_bot mimunit
XD19 vssa vssa mimunit
XD20 vssa vssa mimunit
XC2P_8 c2p_top c2p_bot mimunit
XC2P_9 c2p_top c2p_bot mimunit
XC2P_10 c2p_top c2p_bot mimunit
XC2P_11 c2p_top c2p_bot mimunit
XC2P_12 c2p_top c2p_bot mimunit
XC2P_13 c2p_top c2p_bot mimunit
XC2P_14 c2p_top c2p_bot mimunit
XC2P_15 c2p_top c2p_bot mimunit
XC2N_8 c2n_top c2n_bot mimunit
XC2N_9 c2n_top c2n_bot mimunit
XC2N_10 c2n_top c2n_bot mimunit
XC2N_11 c2n_top c2n_bot mimunit
XC2N_12 c2n_top c2n_bot mimunit
XC2N_13 c2n_top c2n_bot mimunit
XC2N_14 c2n_top c2n_bot mimunit
XC2N_15 c2n_top c2n_bot mimunit
XD21 vssa vssa mimunit
XD22 vssa vssa mimunit
XC2P_16 c2p_top c2p_bot mimunit
XC2P_17 c2p_top c2p_bot mimunit
XC2P_18 c2p_top c2p_bot mimunit
XC2P_19 c2p_top c2p_bot mimunit
XC2P_20 c2p_top c2p_bot mimunit
XC2P_21 c2p_top c2p_bot mimunit
XC2P_22 c2p_top c2p_bot mimunit
XC2P_23 c2p_top c2p_bot mimunit
XC2N_16 c2n_top c2n_bot mimunit
XC2N_17 c2n_top c2n_bot mimunit
XC2N_18 c2n_top c2n_bot mimunit
XC2N_19 c2n_top c2n_bot mimunit
XC2N_20 c2n_top c2n_bot mimunit
XC2N_21 c2n_top c2n_bot mimunit
XC2N_22 c2n_top c2n_bot mimunit
XC2N_23 c2n_top c2n_bot mimunit
XD23 vssa vssa mimunit
XD24 vssa vssa mimunit
XC2P_24 c2p_top c2p_bot mimunit
XC2P_25 c2p_top c2p_bot mimunit
XC2P_26 c2p_top c2p_bot mimunit
XC2P_27 c2p_top c2p_bot mimunit
XC2P_28 c2p_top c2p_bot mimunit
XC2P_29 c2p_top c2p_bot mimunit
XC2P_30 c2p_top c2p_bot mimunit
XC2P_31 c2p_top c2p_bot mimunit
XC2N_24 c2n_top c2n_bot mimunit
XC2N_25 c2n_top c2n_bot mimunit
XC2N_26 c2n_top c2n_bot mimunit
XC2N_27 c2n_top c2n_bot mimunit
XC2N_28 c2n_top c2n_bot mimunit
XC2N_29 c2n_top c2n_bot mimunit
XC2N_30 c2n_top c2n_bot mimunit
XC2N_31 c2n_top c2n_bot mimunit
XD25 vssa vssa mimunit
XD26 vssa vssa mimunit
XC2P_32 c2p_top c2p_bot mimunit
XC2P_33 c2p_top c2p_bot mimunit
XC2P_34 c2p_top c2p_bot mimunit
XC2P_35 c2p_top c2p_bot mimunit
XC2P_36 c2p_top c2p_bot mimunit
XC2P_37 c2p_top c2p_bot mimunit
XC2P_38 c2p_top c2p_bot mimunit
XC2P_39 c2p_top c2p_bot mimunit
XC2N_32 c2n_top c2n_bot mimunit
XC2N_33 c2n_top c2n_bot mimunit
XC2N_34 c2n_top c2n_bot mimunit
XC2N_35 c2n_top c2n_bot mimunit
XC2N_36 c2n_top c2n_bot mimunit
XC2N_37 c2n_top c2n_bot mimunit
XC2N_38 c2n_top c2n_bot mimunit
XC2N_39 c2n_top c2n_bot mimunit
XD27 vssa vssa mimunit
XD28 vssa vssa mimunit
XD29 vssa vssa mimunit
XD30 vssa vssa mimunit
XD31 vssa vssa mimunit
XD32 vssa vssa mimunit
XD33 vssa vssa mimunit
XD34 vssa vssa mimunit
XC8N_0 c8n_top c8n_bot mimunit
XC7N_0 c7n_top c7n_bot mimunit
XC7P_0 c7p_top c7p_bot mimunit
XC8P_0 c8p_top c8p_bot mimunit
XD35 vssa vssa mimunit
XD36 vssa vssa mimunit
XD37 vssa vssa mimunit
XD38 vssa vssa mimunit
XD39 vssa vssa mimunit
XD40 vssa vssa mimunit
XD41 vssa vssa mimunit
XD42 vssa vssa mimunit
XC2N_40 c2n_top c2n_bot mimunit
XC2N_41 c2n_top c2n_bot mimunit
XC2N_42 c2n_top c2n_bot mimunit
XC2N_43 c2n_top c2n_bot mimunit
XC2N_44 c2n_top c2n_bot mimunit
XC2N_45 c2n_top c2n_bot mimunit
XC2N_46 c2n_top c2n_bot mimunit
XC2N_47 c2n_top c2n_bot mimunit
XC2P_40 c2p_top c2p_bot mimunit
XC2P_41 c2p_top c2p_bot mimunit
XC2P_42 c2p_top c2p_bot mimunit
XC2P_43 c2p_top c2p_bot mimunit
XC2P_44 c2p_top c2p_bot mimunit
XC2P_45 c2p_top c2p_bot mimunit
XC2P_46 c2p_top c2p_bot mimunit
XC2P_47 c2p_top c2p_bot mimunit
XD43 vssa vssa mimunit
XD44 vssa vssa mimunit
XC2N_48 c2n_top c2n_bot mimunit
XC2N_49 c2n_top c2n_bot mimunit
XC2N_50 c2n_top c2n_bot mimunit
XC2N_51 c2n_top c2n_bot mimunit
XC2N_52 c2n_top c2n_bot mimunit
XC2N_53 c2n_top c2n_bot mimunit
XC2N_54 c2n_top c2n_bot mimunit
XC2N_55 c2n_top c2n_bot mimunit
XC2P_48 c2p_top c2p_bot mimunit
XC2P_49 c2p_top c2p_bot mimunit
XC2P_50 c2p_top c2p_bot mimunit
XC2P_51 c2p_top c2p_bot mimunit
XC2P_52 c2p_top c2p_bot mimunit
XC2P_53 c2p_top c2p_bot mimunit
XC2P_54 c2p_top c2p_bot mimunit
XC2P_55 c2p_top c2p_bot mimunit
XD45 vssa vssa mimunit
XD46 vssa vssa mimunit
XC2N_56 c2n_top c2n_bot mimunit
XC2N_57 c2n_top c2n_bot mimunit
XC2N_58 c2n_top c2n_bot mimunit
XC2N_59 c2n_top c2n_bot mimunit
XC2N_60 c2n_top c2n_bot mimunit
XC2N_61 c2n_top c2n_bot mimunit
XC2N_62 c2n_top c2n_bot mimunit
XC2N_63 c2n_top c2n_bot mimunit
XC2P_56 c2p_top c2p_bot mimunit
XC2P_57 c2p_top c2p_bot mimunit
XC2P_58 c2p_top c2p_bot mimunit
XC2P_59 c2p_top c2p_bot mimunit
XC2P_60 c2p_top c2p_bot mimunit
XC2P_61 c2p_top c2p_bot mimunit
XC2P_62 c2p_top c2p_bot mimunit
XC2P_63 c2p_top c2p_bot mimunit
XD47 vssa vssa mimunit
XD48 vssa vssa mimunit
XC2N_64 c2n_top c2n_bot mimunit
XC2N_65 c2n_top c2n_bot mimunit
XC2N_66 c2n_top c2n_bot mimunit
XC2N_67 c2n_top c2n_bot mimunit
XC2N_68 c2n_top c2n_bot mimunit
XC2N_69 c2n_top c2n_bot mimunit
XC2N_70 c2n_top c2n_bot mimunit
XC2N_71 c2n_top c2n_bot mimunit
XC2P_64 c2p_top c2p_bot mimunit
XC2P_65 c2p_top c2p_bot mimunit
XC2P_66 c2p_top c2p_bot mimunit
XC2P_67 c2p_top c2p_bot mimunit
XC2P_68 c2p_top c2p_bot mimunit
XC2P_69 c2p_top c2p_bot mimunit
XC2P_70 c2p_top c2p_bot mimunit
XC2P_71 c2p_top c2p_bot mimunit
XD49 vssa vssa mimunit
XD50 vssa vssa mimunit
XC2N_72 c2n_top c2n_bot mimunit
XC2N_73 c2n_top c2n_bot mimunit
XC2N_74 c2n_top c2n_bot mimunit
XC2N_75 c2n_top c2n_bot mimunit
XC2N_76 c2n_top c2n_bot mimunit
XC2N_77 c2n_top c2n_bot mimunit
XC2N_78 c2n_top c2n_bot mimunit
XC2N_79 c2n_top c2n_bot mimunit
XC2P_72 c2p_top c2p_bot mimunit
XC2P_73 c2p_top c2p_bot mimunit
XC2P_74 c2p_top c2p_bot mimunit
XC2P_75 c2p_top c2p_bot mimunit
XC2P_76 c2p_top c2p_bot mimunit
XC2P_77 c2p_top c2p_bot mimunit
XC2P_78 c2p_top c2p_bot mimunit
XC2P_79 c2p_top c2p_bot mimunit
XD51 vssa vssa mimunit
XD52 vssa vssa mimunit
XD53 vssa vssa mimunit
XD54 vssa vssa mimunit
XD55 vssa vssa mimunit
XD56 vssa vssa mimunit
XD57 vssa vssa mimunit
XD58 vssa vssa mimunit
XD59 vssa vssa mimunit
XD60 vssa vssa mimunit
XD61 vssa vssa mimunit
XD62 vssa vssa mimunit
XD63 vssa vssa mimunit
XD64 vssa vssa mimunit
XD65 vssa vssa mimunit
XD66 vssa vssa mimunit
XD67 vssa vssa mimunit
XD68 vssa vssa mimunit
XD69 vssa vssa mimunit
.ends caparray2
