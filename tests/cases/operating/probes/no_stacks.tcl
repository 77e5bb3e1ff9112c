# Probes file without stacks
nodeset {xdut.xs.vg 0.6}
stage1 {v(xdut.p1)-v(xdut.n1)}
stage2 {v(xdut.n2)-v(xdut.p2)}
