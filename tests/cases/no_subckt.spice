* no_subckt: suwik test leaf whose .subckt line names another cell

.subckt other_leaf A
.ends other_leaf
