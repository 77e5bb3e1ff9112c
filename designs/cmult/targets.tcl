# Multiplier targets
# Start from the study's hand sizes of the chosen circuit
start designs/cmult/study-sizes.tcl

# Filter resistance and C2's base capacitance
resistance 20e6
capacitance 15e-12

# Cut-off 1/(2 pi k R C) of each bias set at the target corner
corner tt_027C_0v80
cutoff_hz {lowest 2.35 middle 15 highest 94}

# Least loop plateau Gm1 k R over the corners, and the fixed second OTA bias
x1_least 2.0
ib2 0.2e-9

# REF swing of the distortion test, and the shares of the shift and mirror
# error limits that the areas and the floor-bound mirror are sized to
swing 0.05
shift_target 0.95
floor_target 0.5

# The first bias reference and the sinks that copy it carry the scaled
# current, so their density is set by the floor
floor {
    {cmult w_bias1 l_bias1}
    {ota_sense w_sink l_sink}
}

# Matched devices whose areas grow together for the DC shift. A density
# device keeps its current density, because it sets a level or a mirror
# error; a free device may grow wider once its length reaches 20 um.
matched {
    {ota_sense w_load l_load density}
    {ota_gain w_pair l_pair density}
    {ota_gain w_load l_load density}
    {ota_out w_pair l_pair density}
    {ota_out w_ref l_ref density}
    {ota_out w_out l_out density}
    {ota_out w_nref l_nref free}
    {ota_out w_nout l_nout free}
}
