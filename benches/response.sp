response: the biquad's held output after a short burst at its input, sampled once per clock period

.param vcm=0.9 period=10u burst=1.2

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vssa vssa 0 0
vcm vcm 0 {vcm}
iref vdda ibias dc 0.1u

* phase 1 while clk is high; phase 2 ends just after each multiple of the period, where the samples are taken
vclk clk 0 pulse(0 {vdd} 20n 2n 2n {period/2 - 2n} {period})

* eight periods of +burst, differential, from sample 4; the input moves 1 us into phase 2 and holds through phase 1
* 1.2 V rings the output to about 110 mV and V1 to about 520 mV differential, the level of the held sines, and
* keeps each half of V1 within 0.27 V of vcm, half of OA1's swing
vinp inp 0 pwl(0 {vcm} 36u {vcm} 36.01u {vcm + burst/2} 116u {vcm + burst/2} 116.01u {vcm})
vinn inn 0 pwl(0 {vcm} 36u {vcm} 36.01u {vcm - burst/2} 116u {vcm - burst/2} 116.01u {vcm})

xdut inp inn outp outn vcm ibias clk vdda vssa vddd biquad

* the settled state: both integrators at vcm and the cmfb control nodes near their operating point
.ic v(outp)=0.9 v(outn)=0.9 v(xdut.v1p)=0.9 v(xdut.v1n)=0.9 v(xdut.vcmfb1)=0.64 v(xdut.vcmfb2)=0.64

* trapezoidal steps of 100 ns give Q = 4.42 at ff where 25 ns give 4.96, and gear steps of 250 ns
* agree with the latter within 0.1 %
.options klu method=gear

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 10u 1.08m 0 250n
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
linearize vout vin
wrdata response.dat vout vin
.endc

.end
