cmloop: common-mode loop of oa2 in phase 2 by double injection at vcmfb, written by benches/decks.py from build/bp1k/ratios.toml

.param vcm=0.9

* supplies
vdda vdda 0 {vdd}
vssa vssa 0 0
vcm vcm 0 {vcm}

* one output of oa2; the virtual ground of oa1, vin and v1 are ac grounds
.subckt oa2half out vg oa1 vin v1 vcm p1 p1b p2 p2b vdda vssa
* c2, integrating
xc2_0 vg out mimunit
xc2_1 vg out mimunit
xc2_2 vg out mimunit
xc2_3 vg out mimunit
xc2_4 vg out mimunit
xc2_5 vg out mimunit
xc2_6 vg out mimunit
xc2_7 vg out mimunit
xc2_8 vg out mimunit
xc2_9 vg out mimunit
xc2_10 vg out mimunit
xc2_11 vg out mimunit
xc2_12 vg out mimunit
xc2_13 vg out mimunit
xc2_14 vg out mimunit
xc2_15 vg out mimunit
xc2_16 vg out mimunit
xc2_17 vg out mimunit
xc2_18 vg out mimunit
xc2_19 vg out mimunit
xc2_20 vg out mimunit
xc2_21 vg out mimunit
xc2_22 vg out mimunit
xc2_23 vg out mimunit
xc2_24 vg out mimunit
xc2_25 vg out mimunit
xc2_26 vg out mimunit
xc2_27 vg out mimunit
xc2_28 vg out mimunit
xc2_29 vg out mimunit
xc2_30 vg out mimunit
xc2_31 vg out mimunit
xc2_32 vg out mimunit
xc2_33 vg out mimunit
xc2_34 vg out mimunit
xc2_35 vg out mimunit
xc2_36 vg out mimunit
xc2_37 vg out mimunit
xc2_38 vg out mimunit
xc2_39 vg out mimunit
xc2_40 vg out mimunit
xc2_41 vg out mimunit
xc2_42 vg out mimunit
xc2_43 vg out mimunit
xc2_44 vg out mimunit
xc2_45 vg out mimunit
xc2_46 vg out mimunit
xc2_47 vg out mimunit
xc2_48 vg out mimunit
xc2_49 vg out mimunit
xc2_50 vg out mimunit
xc2_51 vg out mimunit
xc2_52 vg out mimunit
xc2_53 vg out mimunit
xc2_54 vg out mimunit
xc2_55 vg out mimunit
xc2_56 vg out mimunit
xc2_57 vg out mimunit
xc2_58 vg out mimunit
xc2_59 vg out mimunit
xc2_60 vg out mimunit
xc2_61 vg out mimunit
xc2_62 vg out mimunit
xc2_63 vg out mimunit
xc2_64 vg out mimunit
xc2_65 vg out mimunit
xc2_66 vg out mimunit
xc2_67 vg out mimunit
xc2_68 vg out mimunit
xc2_69 vg out mimunit
xc2_70 vg out mimunit
xc2_71 vg out mimunit
xc2_72 vg out mimunit
xc2_73 vg out mimunit
xc2_74 vg out mimunit
xc2_75 vg out mimunit
xc2_76 vg out mimunit
xc2_77 vg out mimunit
xc2_78 vg out mimunit
xc2_79 vg out mimunit
* c3 to the virtual ground of oa1
xc3_0 oa1 out mimunit
xc3_1 oa1 out mimunit
xc3_2 oa1 out mimunit
xc3_3 oa1 out mimunit
xc3_4 oa1 out mimunit
xc3_5 oa1 out mimunit
xc3_6 oa1 out mimunit
xc3_7 oa1 out mimunit
xc3_8 oa1 out mimunit
xc3_9 oa1 out mimunit
xc3_10 oa1 out mimunit
xc3_11 oa1 out mimunit
xc3_12 oa1 out mimunit
xc3_13 oa1 out mimunit
xc3_14 oa1 out mimunit
xc3_15 oa1 out mimunit
xc3_16 oa1 out mimunit
xc3_17 oa1 out mimunit
xc3_18 oa1 out mimunit
xc3_19 oa1 out mimunit
xc3_20 oa1 out mimunit
xc3_21 oa1 out mimunit
xc3_22 oa1 out mimunit
xc3_23 oa1 out mimunit
xc3_24 oa1 out mimunit
xc3_25 oa1 out mimunit
xc3_26 oa1 out mimunit
xc3_27 oa1 out mimunit
xc3_28 oa1 out mimunit
xc3_29 oa1 out mimunit
xc3_30 oa1 out mimunit
xc3_31 oa1 out mimunit
xc3_32 oa1 out mimunit
xc3_33 oa1 out mimunit
xc3_34 oa1 out mimunit
* c6, inverting and delay-free
xc6_0 t6 b6 mimunit
xc6_1 t6 b6 mimunit
xc6_2 t6 b6 mimunit
xc6_3 t6 b6 mimunit
xc6_4 t6 b6 mimunit
xc6_5 t6 b6 mimunit
xc6_6 t6 b6 mimunit
xc6_7 t6 b6 mimunit
xc6_8 t6 b6 mimunit
xc6_9 t6 b6 mimunit
xc6_10 t6 b6 mimunit
xs6o b6 out p1 p1b vdda vssa tgate
xs6g t6 oa1 p1 p1b vdda vssa tgate
xs6b b6 vcm p2 p2b vdda vssa tgate
xs6t t6 vcm p2 p2b vdda vssa tgate
* c7, delayed and non-inverting
xc7_0 t7 b7 mimunit
xs7i b7 vin p1 p1b vdda vssa tgate
xs7b b7 vcm p2 p2b vdda vssa tgate
xs7t t7 vcm p1 p1b vdda vssa tgate
xs7g t7 vg p2 p2b vdda vssa tgate
* c8, delayed and non-inverting
xc8_0 t8 b8 mimunit
xs8i b8 v1 p1 p1b vdda vssa tgate
xs8b b8 vcm p2 p2b vdda vssa tgate
xs8t t8 vcm p1 p1b vdda vssa tgate
xs8g t8 vg p2 p2b vdda vssa tgate
.ends oa2half

* each virtual ground has a DC path to its output and vcmfb one from a bench common-mode servo, all open at every frequency of the sweep

* phase 2, the cmfb sensing; the probe runs from its vcmfb to the ota's
iref vdda ibias dc 0.1u
xbias ibias vcm vbcm vdda vssa bias
xota inp inn outp outn sinks ibias vdda vssa ota
xhalfp outp inn vcm vcm vcm vcm vssa vdda vdda vssa vdda vssa oa2half
xhalfn outn inp vcm vcm vcm vcm vssa vdda vdda vssa vdda vssa oa2half
xcmfb outp outn vcmfb vcm vbcm vssa vdda vdda vssa vdda vssa cmfb
lvgp outp inn 1e15
lvgn outn inp 1e15
ecm servo 0 vol='v(vbcm) + 10*((v(outp) + v(outn))/2 - vcm)'
lcm servo vcmfb 1e15
vprobe sinks vcmfb dc 0 ac 1 0
iprobe 0 sinks dc 0 ac 0 0

.control
set wr_singlescale
set wr_vecnames
ac dec 50 1 100meg
let driver = v(vcmfb)
let load = v(sinks)
let current = i(vprobe)
let input = v(sinks)
wrdata voltage.dat driver load current input
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 1 100meg
let driver = v(vcmfb)
let load = v(sinks)
let current = i(vprobe)
let input = v(sinks)
wrdata current.dat driver load current input
.endc

.end
