* tgate: written by kabquadsizer build from src/cells/tgate.rs, do not edit
.subckt tgate a b g gb vdd vss
XMN b g a vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP b gb a vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ends tgate
