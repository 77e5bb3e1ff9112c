# Probes of the ideal multiplier
nodeset {xdut.vg 0.6}
stage1 {v(xdut.p1)-v(xdut.n1)}
stage2 {v(xdut.n2) - v(xdut.p2)}
stacks {
    gain_tail {v(xdut.gs)}
    gain_pair {min(v(xdut.n2),v(xdut.p2))-v(xdut.gs)}
    out_tail {v(xdut.os)}
    out_pair {v(xdut.od)-v(xdut.os)}
    sense_sink {v(xdut.y)}
}
