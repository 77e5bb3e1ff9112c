* Multiplier stacks with REF moved by the distortion swing
{header}
XDUT X REF VDD 0 IB1 IB2 IB3 {top}
VDD VDD 0 'vdd'
VREF REF 0 'vdd/2+shift'
IB1 0 IB1 'ib1'
IB2 0 IB2 'ib2'
IB3 0 IB3 'ib3'
RDC X REF '2*resistance'

.control
let resistance = {resistance}
let capacitance = {capacitance}
* Solve at REF below, at and above its level
foreach offset -{swing} 0 {swing}
  alterparam shift = $offset
  reset
  op
  let ref_offset = $offset
  let gain_level = {gain_level}
  print ref_offset gain_level
{stack_lines}
end
.endc
.end
