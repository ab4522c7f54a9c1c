supply: the biquad's analog and clock supply currents with its input at vcm

.param vcm=0.9 period=10u

* ibias has a supply of its own, so that vdda carries the block's current alone
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vssa vssa 0 0
vcm vcm 0 {vcm}
vsource source 0 {vdd}
iref source iin dc 0.1u
vref iin ibias 0

vclk clk 0 pulse(0 {vdd} 20n 2n 2n {period/2 - 2n} {period})

xdut vcm vcm outp outn vcm ibias clk vdda vssa vddd biquad

.ic v(outp)=0.9 v(outn)=0.9 v(xdut.v1p)=0.9 v(xdut.v1n)=0.9 v(xdut.vcmfb1)=0.64 v(xdut.vcmfb2)=0.64

* ten whole clock periods after ten for the cmfbs to settle
.options klu method=gear
.tran 10u 200u 0 250n

.meas tran ibias_na avg par('1e9*i(vref)') from=100u to=200u
.meas tran vdda_na avg par('-1e9*i(vdda)') from=100u to=200u
.meas tran vddd_na avg par('-1e9*i(vddd)') from=100u to=200u
.meas tran idd_ua param='(ibias_na + vdda_na)/1000'
.meas tran iddd_ua param='vddd_na/1000'

* the phases of the last whole period
.meas tran p1_rise when v(xdut.p1)='vdd/2' rise=1 td=180u
.meas tran p1_fall when v(xdut.p1)='vdd/2' fall=1 td=180u
.meas tran p1d_fall when v(xdut.p1d)='vdd/2' fall=1 td=180u
.meas tran p2_rise when v(xdut.p2)='vdd/2' rise=1 td=180u
.meas tran p2_fall when v(xdut.p2)='vdd/2' fall=2 td=180u
.meas tran p2d_fall when v(xdut.p2d)='vdd/2' fall=2 td=180u
.meas tran p1_next when v(xdut.p1)='vdd/2' rise=2 td=180u
.meas tran early_to_delayed_ns param='(p1d_fall - p1_fall)*1e9'
.meas tran gap12_ns param='(p2_rise - p1d_fall)*1e9'
.meas tran gap21_ns param='(p1_next - p2d_fall)*1e9'
.meas tran phase1_us param='(p1_fall - p1_rise)*1e6'
.meas tran phase2_us param='(p2_fall - p2_rise)*1e6'

.end
