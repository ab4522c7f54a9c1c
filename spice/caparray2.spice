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
