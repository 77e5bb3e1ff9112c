# Multiplier targets
# Start from the study's hand sizes of the chosen circuit
start designs/cmult/study-sizes.tcl

# Sizes chosen by the third stack search, over the start sizes: a wider
# follower, denser first loads and a denser second pair at the same areas.
# Every device that mirrors IB3 (the third bias reference, the third OTA's
# tail and the fold bias's feeds) is drawn at twice the study's width and
# length, the same density, so that the mirrors share one length and a
# quarter of the tail's width is still a width the kit's models hold.
chosen {
    cmult {w_bias3 2 l_bias3 16}
    fold_bias {l_feed 16 w_feed_reference 2.04 w_feed_cascode 1.8 w_feed_well 1.4}
    ota_sense {w_follower 8 l_follower 0.5 w_load 8 l_load 8}
    ota_gain {w_pair 5.66 l_pair 5.66}
    ota_out {w_tail 2 l_tail 16}
}

# Filter resistance and C2's base capacitance
resistance 20e6
capacitance 15e-12

# Cut-off of the Sallen-Key built from two multipliers: at most the lowest's
# at every corner, at least the highest's at every corner, each with the
# margin, and the middle's at the target corner
corner tt_027C_0v80
cutoff_hz {lowest 2 middle 40 highest 40}
cutoff_margin 0.1

# Least loop plateau Gm1 k R over the corners, and the fixed second OTA bias
x1_least 2.0
ib2 0.2e-9

# REF swing of the distortion test, and the shares of the shift and mirror
# error limits that the areas and the floor-bound mirror are sized to
swing 0.05
shift_target 0.8
floor_target 0.5

# Folded sources over the third pair's branch current at the target corner,
# and the output buffer's share of the filter's VDD current
source_ratio 1.6
buffer_supply 10e-9

# The first bias reference and the sinks that copy it carry the scaled
# current, so their density is set by the floor
floor {
    {cmult w_bias1 l_bias1}
    {ota_sense w_sink l_sink}
}

# Matched devices whose areas grow together for the DC shift. A density
# device keeps its current density, because it sets a level, a floor or a
# mirror error; a free device may grow wider once its length reaches 20 um.
matched {
    {ota_sense w_load l_load density}
    {ota_gain w_pair l_pair density}
    {ota_gain w_load l_load density}
    {ota_out w_pair l_pair density}
    {ota_out w_source l_source density}
    {ota_out w_nref l_nref free}
    {ota_out w_nout l_nout free}
}
