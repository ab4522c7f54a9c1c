* clkgen: written by kabquadsizer build from src/cells/clkgen.rs, do not edit
.subckt clkgen clk p1 p1b p1d p1db p2 p2b p2d p2db vddd vssa
XCKBN clkb clk vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XCKBP clkb clk vddd vddd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XG1N1 x1 clk x1_m vssa sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XG1N2 x1_m p2db vssa vssa sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XG1P1 x1 clk vddd vddd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XG1P2 x1 p2db vddd vddd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XS1N s1 x1 vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=6
XS1P s1 x1 vddd vddd sky130_fd_pr__pfet_01v8 W=0.42 L=6
XB1N p1b s1 vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XB1P p1b s1 vddd vddd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XT1N p1 p1b vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XT1P p1 p1b vddd vddd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XS1DN s1d s1 vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=6
XS1DP s1d s1 vddd vddd sky130_fd_pr__pfet_01v8 W=0.42 L=6
XT1DN p1d s1d vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XT1DP p1d s1d vddd vddd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XB1DN p1db p1d vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XB1DP p1db p1d vddd vddd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XG2N1 x2 clkb x2_m vssa sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XG2N2 x2_m p1db vssa vssa sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XG2P1 x2 clkb vddd vddd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XG2P2 x2 p1db vddd vddd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XS2N s2 x2 vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=6
XS2P s2 x2 vddd vddd sky130_fd_pr__pfet_01v8 W=0.42 L=6
XB2N p2b s2 vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XB2P p2b s2 vddd vddd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XT2N p2 p2b vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XT2P p2 p2b vddd vddd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XS2DN s2d s2 vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=6
XS2DP s2d s2 vddd vddd sky130_fd_pr__pfet_01v8 W=0.42 L=6
XT2DN p2d s2d vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XT2DP p2d s2d vddd vddd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XB2DN p2db p2d vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XB2DP p2db p2d vddd vddd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ends clkgen
