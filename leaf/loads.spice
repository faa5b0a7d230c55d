* loads: output load resistors of dac8

.subckt loads OUTP OUTN VDD VSS
XRP VDD OUTP VSS sky130_fd_pr__res_high_po w=2 l=5
XRN VDD OUTN VSS sky130_fd_pr__res_high_po w=2 l=5
.ends loads
