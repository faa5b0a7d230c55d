* good_leaf: suwik test leaf

.subckt good_leaf A B
.ends good_leaf
