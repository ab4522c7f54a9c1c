loopgain: loop gain of oa2 in both phases by double injection at its outputs, written by benches/decks.py from build/bp1k/ratios.toml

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

* phase 1
iref1 vdda ibias1 dc 0.1u
xbias1 ibias1 vcm vbcm1 vdda vssa bias
xota1 inp1 inn1 op1 on1 vcmfb1 ibias1 vdda vssa ota
xhalfp1 outp1 inn1 vcm vcm vcm vcm vdda vssa vssa vdda vdda vssa oa2half
xhalfn1 outn1 inp1 vcm vcm vcm vcm vdda vssa vssa vdda vdda vssa oa2half
xcmfb1 outp1 outn1 vcmfb1 vcm vbcm1 vdda vssa vssa vdda vdda vssa cmfb
lvgp1 outp1 inn1 1e15
lvgn1 outn1 inp1 1e15
ecm1 servo1 0 vol='v(vbcm1) + 10*((v(outp1) + v(outn1))/2 - vcm)'
lcm1 servo1 vcmfb1 1e15
vprobep1 outp1 op1 dc 0 ac 0.5 0
iprobep1 0 outp1 dc 0 ac 0 0
vproben1 outn1 on1 dc 0 ac 0.5 180
iproben1 0 outn1 dc 0 ac 0 180

* phase 2
iref2 vdda ibias2 dc 0.1u
xbias2 ibias2 vcm vbcm2 vdda vssa bias
xota2 inp2 inn2 op2 on2 vcmfb2 ibias2 vdda vssa ota
xhalfp2 outp2 inn2 vcm vcm vcm vcm vssa vdda vdda vssa vdda vssa oa2half
xhalfn2 outn2 inp2 vcm vcm vcm vcm vssa vdda vdda vssa vdda vssa oa2half
xcmfb2 outp2 outn2 vcmfb2 vcm vbcm2 vssa vdda vdda vssa vdda vssa cmfb
lvgp2 outp2 inn2 1e15
lvgn2 outn2 inp2 1e15
ecm2 servo2 0 vol='v(vbcm2) + 10*((v(outp2) + v(outn2))/2 - vcm)'
lcm2 servo2 vcmfb2 1e15
vprobep2 outp2 op2 dc 0 ac 0.5 0
iprobep2 0 outp2 dc 0 ac 0 0
vproben2 outn2 on2 dc 0 ac 0.5 180
iproben2 0 outn2 dc 0 ac 0 180

.control
set wr_singlescale
set wr_vecnames
ac dec 50 1 100meg
let driver1 = v(op1) - v(on1)
let load1 = v(outp1) - v(outn1)
let current1 = i(vprobep1) - i(vproben1)
let input1 = v(inp1) - v(inn1)
let driver2 = v(op2) - v(on2)
let load2 = v(outp2) - v(outn2)
let current2 = i(vprobep2) - i(vproben2)
let input2 = v(inp2) - v(inn2)
wrdata voltage.dat driver1 load1 current1 input1 driver2 load2 current2 input2
alter vprobep1 acmag=0
alter iprobep1 acmag=0.5
alter vproben1 acmag=0
alter iproben1 acmag=0.5
alter vprobep2 acmag=0
alter iprobep2 acmag=0.5
alter vproben2 acmag=0
alter iproben2 acmag=0.5
ac dec 50 1 100meg
let driver1 = v(op1) - v(on1)
let load1 = v(outp1) - v(outn1)
let current1 = i(vprobep1) - i(vproben1)
let input1 = v(inp1) - v(inn1)
let driver2 = v(op2) - v(on2)
let load2 = v(outp2) - v(outn2)
let current2 = i(vprobep2) - i(vproben2)
let input2 = v(inp2) - v(inn2)
wrdata current.dat driver1 load1 current1 input1 driver2 load2 current2 input2
.endc

.end
