settling: full-scale output step of oa2 in phase 2, 0.4 V differential, written by benches/decks.py from build/bp1k/ratios.toml

.param vcm=0.9

* supplies
vdda vdda 0 {vdd}
vssa vssa 0 0
vcm vcm 0 {vcm}

* one output of oa2, with the bottom plates of c7 and c8 on the step source
.subckt oa2half out vg oa1 drive vcm p1 p1b p2 p2b vdda vssa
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
xc7_0 t7 drive mimunit
xs7t t7 vcm p1 p1b vdda vssa tgate
xs7g t7 vg p2 p2b vdda vssa tgate
* c8, delayed and non-inverting
xc8_0 t8 drive mimunit
xs8t t8 vcm p1 p1b vdda vssa tgate
xs8g t8 vg p2 p2b vdda vssa tgate
.ends oa2half

* phase 2; the virtual grounds reach their outputs and vcmfb the servo for the operating point
iref vdda ibias dc 0.1u
xbias ibias vcm vbcm vdda vssa bias
xota inp inn outp outn vcmfb ibias vdda vssa ota
xhalfp outp inn vcm drivep vcm vssa vdda vdda vssa vdda vssa oa2half
xhalfn outn inp vcm driven vcm vssa vdda vdda vssa vdda vssa oa2half
xcmfb outp outn vcmfb vcm vbcm vssa vdda vdda vssa vdda vssa cmfb
svgp outp inn hold 0 opening
svgn outn inp hold 0 opening
ecm servo 0 vol='v(vbcm) + 10*((v(outp) + v(outn))/2 - vcm)'
scm servo vcmfb hold 0 opening

* the output steps to -step_v/2 at 1 us and to +step_v/2 at 31 us, and is held 40 us for the slowest corner
* no switch takes this swing, so the source drives the plates directly
.param swing=8
vdrivep drivep 0 pwl(0 {vcm} 1u {vcm} 1.01u {vcm + swing/2} 31u {vcm + swing/2} 31.01u {vcm - swing/2})
edriven driven 0 vol='2*vcm - v(drivep)'

* the DC paths open before the first step
.model opening sw vt=0.5 vh=0.1 ron=1meg roff=1e15
vhold hold 0 pwl(0 1 0.5u 1 0.6u 0)

* the settling band is 0.1 % of the step, far finer than the default tolerance
.option reltol=1e-5

.control
set wr_singlescale
set wr_vecnames
tran 10n 71u 0 20n
let vout = v(outp) - v(outn)
let drive = v(drivep) - v(driven)
wrdata settling.dat vout drive
.endc

.end
