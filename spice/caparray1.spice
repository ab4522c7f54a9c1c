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
