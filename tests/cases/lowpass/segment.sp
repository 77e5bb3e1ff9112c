* One segment of the filter's resistor chains at 0.1 V, its body at 0 V
XR A 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=54.26 mult=1
VA A 0 0.1

.control
op
let resistance = -v(a)/i(va)
print resistance
.endc
.end
