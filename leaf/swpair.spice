* swpair: matched steering pair of the LSB split

.subckt swpair DP DN GP GN S VSS
XSP DP GP S VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XSN DN GN S VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends swpair
