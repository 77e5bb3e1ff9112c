# Filter sizes in um, written by susize size lowpass from designs/lowpass/targets.tcl;
# the multiplier's cells take theirs from designs/cmult/sizes.tcl
lowpass {
    leaf lowpass
    chain res_chain
    sense ota_sense
    gain ota_gain
    out ota_out
    bias fold_bias
    buffer buffer
    c_w 10
    c_l 10
    c1_units 150
    c2_units 75
    w_bias1 2.38
    l_bias1 20
    w_bias2 1
    l_bias2 8
    w_bias3 2
    l_bias3 16
}
res_chain {
    leaf res_chain
    segment filter_segment
}
filter_segment {
    leaf res_segment
    l 54.26
}
buffer {
    leaf buffer
    w_tail 2
    l_tail 16
    w_source 5.20
    l_source 20.00
    w_cascode 0.42
    l_cascode 8.7
    w_nref 16.91
    l_nref 20.00
    w_nout 16.91
    l_nout 20.00
    w_pair 75.43
    l_pair 1
}
