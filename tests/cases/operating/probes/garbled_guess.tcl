# Probes file with a node guess that is no number
nodeset {xdut.xs.vg 0.6 xdut.xg.vg 0.6x}
stage1 {v(xdut.p1)-v(xdut.n1)}
stage2 {v(xdut.n2)-v(xdut.p2)}
stacks {sense_sink {v(xdut.y)}}
