# Multiplier sizes in um, written by susize size cmult from designs/cmult/targets.tcl
cmult {
    leaf cmult
    sense ota_sense
    gain ota_gain
    out ota_out
    c_w 10
    c_l 10
    c_units 75
    w_bias1 1.52
    l_bias1 20
    w_bias2 1
    l_bias2 8
    w_bias3 1
    l_bias3 8
}
ota_sense {
    leaf ota_sense
    amp cm_amp
    w_follower 2
    l_follower 0.5
    w_sink 1.52
    l_sink 20
    w_load 5.00
    l_load 20.00
    w_replica 0.42
    l_replica 20
}
ota_gain {
    leaf ota_gain
    amp cm_amp
    w_pair 49.94
    l_pair 12.52
    w_tail 1
    l_tail 8
    w_load 20.00
    l_load 20.00
    w_replica 0.42
    l_replica 20
    w_replica_sink 1
    l_replica_sink 8
}
ota_out {
    leaf ota_out
    w_pair 25.00
    l_pair 12.52
    w_tail 1
    l_tail 8
    w_ref 5.00
    l_ref 20.00
    w_out 5.00
    l_out 20.00
    w_nref 31.21
    l_nref 20.00
    w_nout 31.21
    l_nout 20.00
}
cm_amp {
    leaf cm_amp
    w_pair 8
    l_pair 1
    w_tail 1
    l_tail 8
    w_mirror_ref 0.42
    l_mirror_ref 20
    w_mirror_out 0.42
    l_mirror_out 20
}
