# dac8 sizes

namespace eval ::params {
    # currents and references
    variable i0 32e-6
    variable vref 0.45

    # unit source M0, 0.95 I0, two fingers
    variable m0_w 4.0
    variable m0_nf 2
    variable m0_l 2.0

    # calibration transistor M1
    variable m1_w 0.42
    variable m1_l 2.0

    # data and calibration switches S1 to S3
    variable sw_w 2.0
    variable sw_l 0.15

    # cascodes M4 and M5, equal to M6 in the bias
    variable cas_w 4.0
    variable cas_nf 2
    variable cas_l 1.5

    # hold switch S4, a transmission gate
    variable s4n_w 0.84
    variable s4p_w 2.0
    variable s4_l 0.15

    # cell drivers
    variable drv_nw 0.42
    variable drv_pw 0.84
    variable drv_l 0.15

    # hold capacitor Ch, cap_mim_m3_1
    variable ch_w 15.0
    variable ch_l 15.0

    # bias line decoupling, cap_mim_m3_1 like Ch but a cell of its own
    variable decap_w 15.0
    variable decap_l 15.0

    # common-gate M2 on X and its bias M3 at I0/10, both in equal units,
    # m2_m units for M2 and m3_m for M3, ten times as many in M2.
    # Netlist the units apart or with mult equal to their count, or the
    # kit's mismatch sees one unit. L is long to keep ICAL still as X moves.
    variable m2_w 8.0
    variable m2_l 8.0
    variable m2_m 20
    variable m3_w 8.0
    variable m3_l 8.0
    variable m3_m 2

    # M6 in the bias, equal to the cascodes
    variable m6_w 4.0
    variable m6_nf 2
    variable m6_l 1.5

    # IREF input and its copies, in fingers equal to M0's
    variable in_w 4.0
    variable in_l 2.0
    variable in_nf 2

    # pfet mirror of the bias, units of I0/20; the legs are the input, X,
    # XL, M6, M6L, M3 and the VBN copy, and those into X, XL and the VBN
    # copy carry a low-threshold cascode on each unit
    variable pm_w 6.0
    variable pm_l 3.0
    variable pc_w 4.0
    variable pc_l 1.0
    variable pm_units {in 20 x 20 xl 20 m6 20 m6l 5 m3 2 vbn 19}

    # cascode gate, a low-threshold pfet diode at I0/2
    variable vpc_w 4.0
    variable vpc_l 1.5

    # VREF, a low-threshold nfet diode taking the M3, M6 and M6L legs
    variable vref_w 8.0
    variable vref_l 2.0
    variable vref_m 24

    # LSB divider units and M6L, four units at I0/4 for the divider's gate
    variable unit_w 4.0
    variable unit_l 4.0
    variable m6l_m 4

    # LSB operating switch, equal to S1 and S2; steering pairs above the
    # divider, one pair for each unit of the bit
    variable op_w 2.0
    variable op_l 0.15
    variable pair_w 1.0
    variable pair_l 0.15

    # make-before-break delay of LPH, four inverters of this length
    variable delay_l 1.0

    # output loads, res_high_po
    variable load_w 2.0
    variable load_l 5.0

    # MSB array, active tiles
    variable msb_rows 4
    variable msb_cols 4
}
