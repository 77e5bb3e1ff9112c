# Hand sizes of the multiplier study, in um
# The first two OTAs of the follower-sense candidates: nfet-only scaled path, common-mode loops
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
ota_sense {
    leaf ota_sense
    amp cm_amp
    w_follower 2
    l_follower 0.5
    w_sink 2
    l_sink 16
    w_load 4
    l_load 16
    w_replica 0.42
    l_replica 20
}
ota_gain {
    leaf ota_gain
    amp cm_amp
    w_pair 16
    l_pair 2
    w_tail 1
    l_tail 8
    w_load 8
    l_load 8
    w_replica 0.42
    l_replica 20
    w_replica_sink 1
    l_replica_sink 8
}

# The chosen circuit: the folded third OTA and its bias
ota_out {
    leaf ota_out
    w_pair 8
    l_pair 2
    w_tail 1
    l_tail 8
    w_source 2.6
    l_source 10
    w_cascode 0.42
    l_cascode 8.7
    w_nref 4
    l_nref 16
    w_nout 4
    l_nout 16
}
fold_bias {
    leaf fold_bias
    w_source 2.6
    l_source 10
    w_feed_reference 1
    l_feed 8
    w_top 0.42
    l_top 20
    w_cascode_diode 0.42
    l_cascode_diode 15
    w_feed_cascode 0.9
    w_clamp 0.42
    l_clamp 20
    w_feed_well 0.7
}
cmult {
    leaf cmult
    sense ota_sense
    gain ota_gain
    out ota_out
    bias fold_bias
    c_w 10
    c_l 10
    c_units 75
    w_bias1 2
    l_bias1 16
    w_bias2 1
    l_bias2 8
    w_bias3 1
    l_bias3 8
}

# The study's first choice: the third OTA into DTMOS pfet mirrors
ota_out_mirror {
    leaf ota_out_mirror
    w_pair 8
    l_pair 4
    w_tail 1
    l_tail 8
    w_ref 4
    l_ref 16
    w_out 4
    l_out 16
    w_nref 4
    l_nref 16
    w_nout 4
    l_nout 16
}
cmult_mirror {
    leaf cmult_mirror
    sense ota_sense
    gain ota_gain
    out ota_out_mirror
    c_w 10
    c_l 10
    c_units 75
    w_bias1 2
    l_bias1 16
    w_bias2 1
    l_bias2 8
    w_bias3 1
    l_bias3 8
}

# The plan's candidate: DTMOS pairs, DTMOS pfet diodes and mirrors, I1 and I2 scaled
ota_sense_plan {
    leaf ota_sense_plan
    w_pair 4
    l_pair 0.5
    w_tail 1
    l_tail 8
    w_pref 4
    l_pref 20
    w_pout 4
    l_pout 20
    w_nref 1
    l_nref 8
    w_nout 1
    l_nout 8
    w_load 4
    l_load 20
}
ota_gain_plan {
    leaf ota_gain_plan
    w_pair 4
    l_pair 0.5
    w_tail 1
    l_tail 8
    w_load 4
    l_load 20
}
ota_out_plan {
    leaf ota_out_plan
    w_pair 4
    l_pair 0.5
    w_tail 1
    l_tail 8
    w_ref 0.42
    l_ref 8
    w_out 0.42
    l_out 8
    w_nref 0.42
    l_nref 8
    w_nout 0.42
    l_nout 8
}
cmult_plan {
    leaf cmult_plan
    sense ota_sense_plan
    gain ota_gain_plan
    out ota_out_plan
    c_w 10
    c_l 10
    c_units 75
    w_bias1 1
    l_bias1 8
    w_bias2 1
    l_bias2 8
    w_bias3 1
    l_bias3 8
}
