* plain_label: suwik test leaf

.subckt plain_label A B
.ends plain_label
