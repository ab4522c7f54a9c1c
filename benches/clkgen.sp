clkgen: the clock generator with the tgate gates of the block on its phase lines, written by benches/clkgen_deck.py from spice/*.spice

.param period=1e-05

vddd vddd 0 {vdd}
vdda vdda 0 {vdd}
vssa vssa 0 0
vcm vcm 0 {vdd/2}
vclk clk 0 pulse(0 {vdd} 20n 2n 2n {period/2 - 2n} {period})

xdut clk p1 p1b p1d p1db p2 p2b p2d p2db vddd vssa clkgen

* each pair of lines carries the gates of its unit tgates, on vcm and held on, and the wiring
* 14 unit tgates on p1 and p1b
xlp1_0 vcm vcm p1 p1b vdda vssa tgate
xlp1_1 vcm vcm p1 p1b vdda vssa tgate
xlp1_2 vcm vcm p1 p1b vdda vssa tgate
xlp1_3 vcm vcm p1 p1b vdda vssa tgate
xlp1_4 vcm vcm p1 p1b vdda vssa tgate
xlp1_5 vcm vcm p1 p1b vdda vssa tgate
xlp1_6 vcm vcm p1 p1b vdda vssa tgate
xlp1_7 vcm vcm p1 p1b vdda vssa tgate
xlp1_8 vcm vcm p1 p1b vdda vssa tgate
xlp1_9 vcm vcm p1 p1b vdda vssa tgate
xlp1_10 vcm vcm p1 p1b vdda vssa tgate
xlp1_11 vcm vcm p1 p1b vdda vssa tgate
xlp1_12 vcm vcm p1 p1b vdda vssa tgate
xlp1_13 vcm vcm p1 p1b vdda vssa tgate
cwp1 p1 0 1e-14
cwp1b p1b 0 1e-14
* 6 unit tgates on p1d and p1db
xlp1d_0 vcm vcm p1d p1db vdda vssa tgate
xlp1d_1 vcm vcm p1d p1db vdda vssa tgate
xlp1d_2 vcm vcm p1d p1db vdda vssa tgate
xlp1d_3 vcm vcm p1d p1db vdda vssa tgate
xlp1d_4 vcm vcm p1d p1db vdda vssa tgate
xlp1d_5 vcm vcm p1d p1db vdda vssa tgate
cwp1d p1d 0 1e-14
cwp1db p1db 0 1e-14
* 14 unit tgates on p2 and p2b
xlp2_0 vcm vcm p2 p2b vdda vssa tgate
xlp2_1 vcm vcm p2 p2b vdda vssa tgate
xlp2_2 vcm vcm p2 p2b vdda vssa tgate
xlp2_3 vcm vcm p2 p2b vdda vssa tgate
xlp2_4 vcm vcm p2 p2b vdda vssa tgate
xlp2_5 vcm vcm p2 p2b vdda vssa tgate
xlp2_6 vcm vcm p2 p2b vdda vssa tgate
xlp2_7 vcm vcm p2 p2b vdda vssa tgate
xlp2_8 vcm vcm p2 p2b vdda vssa tgate
xlp2_9 vcm vcm p2 p2b vdda vssa tgate
xlp2_10 vcm vcm p2 p2b vdda vssa tgate
xlp2_11 vcm vcm p2 p2b vdda vssa tgate
xlp2_12 vcm vcm p2 p2b vdda vssa tgate
xlp2_13 vcm vcm p2 p2b vdda vssa tgate
cwp2 p2 0 1e-14
cwp2b p2b 0 1e-14
* 6 unit tgates on p2d and p2db
xlp2d_0 vcm vcm p2d p2db vdda vssa tgate
xlp2d_1 vcm vcm p2d p2db vdda vssa tgate
xlp2d_2 vcm vcm p2d p2db vdda vssa tgate
xlp2d_3 vcm vcm p2d p2db vdda vssa tgate
xlp2d_4 vcm vcm p2d p2db vdda vssa tgate
xlp2d_5 vcm vcm p2d p2db vdda vssa tgate
cwp2d p2d 0 1e-14
cwp2db p2db 0 1e-14

* steps of at most 1 ns: with 20 ns the slowest edge read 7.56 ns at tt on the extracted cell,
* where 1 ns and 0.2 ns give 6.36 and 6.27 ns
.options klu method=gear
.tran 0.1n 4e-05 0 1n

.meas tran p1_rise when v(p1)='vdd/2' rise=1 td=2e-05
.meas tran p1_fall when v(p1)='vdd/2' fall=1 td=2e-05
.meas tran p1d_fall when v(p1d)='vdd/2' fall=1 td=2e-05
.meas tran p2_rise when v(p2)='vdd/2' rise=1 td=2e-05
.meas tran p2_fall when v(p2)='vdd/2' fall=2 td=2e-05
.meas tran p2d_fall when v(p2d)='vdd/2' fall=2 td=2e-05
.meas tran p1_next when v(p1)='vdd/2' rise=2 td=2e-05
.meas tran early1_ns param='(p1d_fall - p1_fall)*1e9'
.meas tran early2_ns param='(p2d_fall - p2_fall)*1e9'
.meas tran gap12_ns param='(p2_rise - p1d_fall)*1e9'
.meas tran gap21_ns param='(p1_next - p2d_fall)*1e9'
.meas tran phase1_us param='(p1_fall - p1_rise)*1e6'
.meas tran phase2_us param='(p2_fall - p2_rise)*1e6'

* 10 to 90 % of every edge of every line
.meas tran rise_p1 trig v(p1) val='0.1*vdd' rise=1 td=2e-05 targ v(p1) val='0.9*vdd' rise=1 td=2e-05
.meas tran fall_p1 trig v(p1) val='0.9*vdd' fall=1 td=2e-05 targ v(p1) val='0.1*vdd' fall=1 td=2e-05
.meas tran rise_p1b trig v(p1b) val='0.1*vdd' rise=1 td=2e-05 targ v(p1b) val='0.9*vdd' rise=1 td=2e-05
.meas tran fall_p1b trig v(p1b) val='0.9*vdd' fall=1 td=2e-05 targ v(p1b) val='0.1*vdd' fall=1 td=2e-05
.meas tran rise_p1d trig v(p1d) val='0.1*vdd' rise=1 td=2e-05 targ v(p1d) val='0.9*vdd' rise=1 td=2e-05
.meas tran fall_p1d trig v(p1d) val='0.9*vdd' fall=1 td=2e-05 targ v(p1d) val='0.1*vdd' fall=1 td=2e-05
.meas tran rise_p1db trig v(p1db) val='0.1*vdd' rise=1 td=2e-05 targ v(p1db) val='0.9*vdd' rise=1 td=2e-05
.meas tran fall_p1db trig v(p1db) val='0.9*vdd' fall=1 td=2e-05 targ v(p1db) val='0.1*vdd' fall=1 td=2e-05
.meas tran rise_p2 trig v(p2) val='0.1*vdd' rise=1 td=2e-05 targ v(p2) val='0.9*vdd' rise=1 td=2e-05
.meas tran fall_p2 trig v(p2) val='0.9*vdd' fall=1 td=2e-05 targ v(p2) val='0.1*vdd' fall=1 td=2e-05
.meas tran rise_p2b trig v(p2b) val='0.1*vdd' rise=1 td=2e-05 targ v(p2b) val='0.9*vdd' rise=1 td=2e-05
.meas tran fall_p2b trig v(p2b) val='0.9*vdd' fall=1 td=2e-05 targ v(p2b) val='0.1*vdd' fall=1 td=2e-05
.meas tran rise_p2d trig v(p2d) val='0.1*vdd' rise=1 td=2e-05 targ v(p2d) val='0.9*vdd' rise=1 td=2e-05
.meas tran fall_p2d trig v(p2d) val='0.9*vdd' fall=1 td=2e-05 targ v(p2d) val='0.1*vdd' fall=1 td=2e-05
.meas tran rise_p2db trig v(p2db) val='0.1*vdd' rise=1 td=2e-05 targ v(p2db) val='0.9*vdd' rise=1 td=2e-05
.meas tran fall_p2db trig v(p2db) val='0.9*vdd' fall=1 td=2e-05 targ v(p2db) val='0.1*vdd' fall=1 td=2e-05
.meas tran edge_ns param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(rise_p1, fall_p1), rise_p1b), fall_p1b), rise_p1d), fall_p1d), rise_p1db), fall_p1db), rise_p2), fall_p2), rise_p2b), fall_p2b), rise_p2d), fall_p2d), rise_p2db), fall_p2db)*1e9'

.meas tran iddd_ua avg par('-1e6*i(vddd)') from=1e-05 to=4e-05

.end
