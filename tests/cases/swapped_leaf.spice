* swapped_leaf: suwik test leaf

.subckt swapped_leaf B A
.ends swapped_leaf
