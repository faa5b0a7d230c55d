* twice_port: suwik test leaf whose .subckt line repeats a port

.subckt twice_port A B A
.ends twice_port
