* extra_port: suwik test leaf

.subckt extra_port A B
.ends extra_port
