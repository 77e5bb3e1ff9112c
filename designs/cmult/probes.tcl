# Multiplier operating-point probes

# Guide the two common-mode loops away from their second solution
nodeset {xdut.xs.vg 0.6 xdut.xg.vg 0.6}

# Differential outputs of the first two stages
stage1 {v(xdut.p1)-v(xdut.n1)}
stage2 {v(xdut.n2)-v(xdut.p2)}

# Voltage across every current source, pair and tail
stacks {
    sense_sink {v(xdut.y)}
    sense_replica_sink {v(xdut.xs.r)}
    sense_loop_sink {v(xdut.xs.nc)}
    sense_loop_tail {v(xdut.xs.xcm.s)}
    sense_follower {v(xdut.p1)-v(xdut.y)}
    sense_load {v(vdd)-max(v(xdut.p1),v(xdut.n1))}
    gain_tail {v(xdut.xg.s)}
    gain_pair {min(v(xdut.n2),v(xdut.p2))-v(xdut.xg.s)}
    gain_load {v(vdd)-max(v(xdut.n2),v(xdut.p2))}
    gain_loop_sink {v(xdut.xg.nc)}
    gain_loop_tail {v(xdut.xg.xcm.s)}
    out_tail {v(xdut.xo.s)}
    out_pair {min(v(xdut.xo.d1),v(xdut.xo.d2))-v(xdut.xo.s)}
    out_source {v(vdd)-max(v(xdut.xo.d1),v(xdut.xo.d2))}
    out_cascode {min(v(xdut.xo.d1)-v(xdut.xo.f1),v(xdut.xo.d2)-v(x))}
    out_sink {v(x)}
    bias_reference {v(xdut.pb)}
    bias_cascode {v(xdut.pc)}
    bias_well {v(xdut.nw)}
}
