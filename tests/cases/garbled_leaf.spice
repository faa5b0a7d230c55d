* garbled_leaf: suwik test leaf

.subckt garbled_leaf A B
.ends garbled_leaf
