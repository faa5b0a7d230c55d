* missing_port: suwik test leaf

.subckt missing_port A B
.ends missing_port
