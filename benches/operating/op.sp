* Multiplier operating point at the bias sets and REF shifts
{header}
XDUT X REF VDD 0 IB1 IB2 IB3 {top}
VDD VDD 0 'vdd'
VREF REF 0 'vdd/2+shift'
IB1 0 IB1 'ib1'
IB2 0 IB2 'ib2'
IB3 0 IB3 'ib3'
* 2R, the DC resistance that C2's multiplier sees in the filter
RDC X REF '2*resistance'

.control
compose ib1_values values {ib1_values}
compose ib2_values values {ib2_values}
compose ib3_values values {ib3_values}
compose shift_values values {shift_values}
* Solve each point with its messages kept in op-NAME. ngspice buffers its
* printed output apart from its messages, so the log alone does not show
* which solution a message belongs to.
let point = 0
foreach name {points}
  print point
  let value = ib1_values[point]
  alterparam ib1 = $&value
  let value = ib2_values[point]
  alterparam ib2 = $&value
  let value = ib3_values[point]
  alterparam ib3 = $&value
  let value = shift_values[point]
  alterparam shift = $&value
  reset
  op >& op-$name
  let p1 = v({p1})
  let n1 = v({n1})
  let stage1 = p1 - n1
  let n2 = v({n2})
  let p2 = v({p2})
  let stage2 = n2 - p2
  let x_ref = v(x) - v(ref)
  let ref_shift = v(ref) - v(vdd)/2
  let supply = -i(vdd)
  print p1 n1 stage1 n2 p2 stage2 x_ref ref_shift supply
{stack_lines}
  setplot const
  let point = point + 1
end
.endc
.end
