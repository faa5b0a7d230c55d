* nokit_leaf: suwik test leaf

.subckt nokit_leaf A B
.ends nokit_leaf
