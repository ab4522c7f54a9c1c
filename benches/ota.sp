ota differential dc gain, ac with a dc feedback path and a bench common-mode loop

.param vcm=0.9

* supplies
vdda vdda 0 {vdd}
vssa vssa 0 0

* tail bias: one finger of xm0 as a diode fed the 0.1 uA reference (the bias cell also cascodes it)
ibias vdda vbn dc 0.1u
xref vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=4

* differential drive
vac ac 0 dc 0 ac 1
einp inp 0 vol='vcm - v(lp)/2 + v(ac)/2'
einn inn 0 vol='vcm + v(lp)/2 - v(ac)/2'

* dc feedback path
* the corner of r and c is near 0.16 nHz, so the loop is open at every ac frequency
ediff vd 0 outp outn 1
rlp vd lp 1e9
clp lp 0 1

* bench common-mode loop
ecm vcmfb 0 vol='0.6 + 1000*((v(outp) + v(outn))/2 - vcm)'

xdut inp inn outp outn vcmfb vbn vdda vssa ota

.ac dec 20 0.01 100meg
* vac is 1 V, so vd is the differential gain
.meas ac dc_gain_db find vdb(vd) at=0.1

.end
