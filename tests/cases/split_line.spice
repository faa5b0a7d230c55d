* split_line: suwik test leaf whose .subckt line continues

.subckt split_line A
+ B mult=1
.ends split_line
