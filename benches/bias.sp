bias and both otas with their cmfbs, operating point with the cmfbs settled and held sensing

.param vcm=0.9

* supplies, one source per cell so that each one's current can be read
vdda vdda 0 {vdd}
vbias vdda_bias vdda 0
vota1 vdda_ota1 vdda 0
vota2 vdda_ota2 vdda 0
vssa vssa 0 0
vcm vcm 0 {vcm}
* ibias has a supply of its own, so that vdda carries the cells' current alone
vsource source 0 {vdd}
iref source iin dc 0.1u
vref iin ibias 0

* clocks, 100 kHz: phase 1 charges cr between vcm and vbcm, phase 2 puts it across output and vcmfb
* phase 2 is held from 297 us on, which is the sensing state
vc1 c1 0 pulse(0 {vdd} 0.1u 10n 10n 4.78u 10u)
vc2 c2 0 pulse(0 {vdd} 5.1u 10n 10n 4.78u 10u)
bp1 p1 0 v = time < 297u ? v(c1) : 0
bp2 p2 0 v = time < 297u ? v(c2) : {vdd}
bp1b p1b 0 v = {vdd} - v(p1)
bp2b p2b 0 v = {vdd} - v(p2)

xbias ibias vcm vbcm vdda_bias vssa bias
xota1 vcm vcm outp1 outn1 vcmfb1 ibias vdda_ota1 vssa ota
xota2 vcm vcm outp2 outn2 vcmfb2 ibias vdda_ota2 vssa ota
xcmfb1 outp1 outn1 vcmfb1 vcm vbcm p1 p1b p2 p2b vdda vssa cmfb
xcmfb2 outp2 outn2 vcmfb2 vcm vbcm p1 p1b p2 p2b vdda vssa cmfb

* the control nodes start near their settled value, and the cmfbs take them the rest of the way
.ic v(vcmfb1)=0.64 v(vcmfb2)=0.64 v(outp1)=0.9 v(outn1)=0.9 v(outp2)=0.9 v(outn2)=0.9

.tran 50n 320u

.meas tran ibias_na avg par('1e9*i(vref)') from=310u to=320u
.meas tran bias_na avg par('-1e9*i(vbias)') from=310u to=320u
.meas tran ota1_na avg par('-1e9*i(vota1)') from=310u to=320u
.meas tran ota2_na avg par('-1e9*i(vota2)') from=310u to=320u
.meas tran vdda_na avg par('-1e9*i(vdda)') from=310u to=320u
.meas tran vbn_v avg v(ibias) from=310u to=320u
.meas tran vbcm_v avg v(vbcm) from=310u to=320u
.meas tran vcmfb1_v avg v(vcmfb1) from=310u to=320u
.meas tran vcmfb2_v avg v(vcmfb2) from=310u to=320u
.meas tran tail1_v avg v(xota1.tail) from=310u to=320u
.meas tran cm1_v avg par('(v(outp1) + v(outn1))/2') from=310u to=320u
.meas tran cm2_v avg par('(v(outp2) + v(outn2))/2') from=310u to=320u
.meas tran bias_ua param='(ibias_na + bias_na)/1000'
.meas tran idd_ua param='(ibias_na + vdda_na)/1000'
.meas tran cm1_offset_mv param='(cm1_v - vcm)*1000'
.meas tran cm2_offset_mv param='(cm2_v - vcm)*1000'
.meas tran cm_offset_mv param='max(abs(cm1_offset_mv), abs(cm2_offset_mv))'

.end
