* mimunit: written by kabquadsizer build from src/cells/mimunit.rs, do not edit
.subckt mimunit top bot
XC top bot sky130_fd_pr__cap_mim_m3_1 W=5 L=5
.ends mimunit
