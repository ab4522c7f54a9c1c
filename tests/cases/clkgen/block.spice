* a block with tgates on the phase lines, directly and through a cell of its own
.subckt inner a b q qb vdd vss
XT1 a b q qb vdd vss tgate
XT2 a b q qb vdd vss tgate
XC a b mimunit
.ends inner
.subckt biquad in out vdd vss
XA n1 n2 p1 p1b vdd vss tgate
XB n1 n2 p1d p1db vdd vss tgate
XC n1 n2 p2 p2b vdd vss tgate
XD n1 n2 p2d p2db vdd vss tgate
XE n1 n2 p2d p2db vdd vss tgate
XI1 n1 n2 p1 p1b vdd vss inner
XI2 n1 n2 p2 p2b vdd vss inner
XO n1 n2 out vdd vss ota
.ends biquad
