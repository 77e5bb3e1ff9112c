* Multiplier operating point at the three bias sets
{header}
XDUT X REF VDD 0 IB1 IB2 IB3 {top}
VDD VDD 0 'vdd'
VREF REF 0 'vdd/2'
IB1 0 IB1 'ib1'
IB2 0 IB2 'ib2'
IB3 0 IB3 'ib3'
* 2R, the DC resistance that C2's multiplier sees in the filter
RDC X REF '2*resistance'

.control
compose ib1_values values {ib1_values}
compose ib2_values values {ib2_values}
compose ib3_values values {ib3_values}
* Solve each setting with its messages kept in op-NAME. ngspice buffers its
* printed output apart from its messages, so the log alone does not show
* which solution a message belongs to.
let setting = 0
foreach name {settings}
  print setting
  let value = ib1_values[setting]
  alterparam ib1 = $&value
  let value = ib2_values[setting]
  alterparam ib2 = $&value
  let value = ib3_values[setting]
  alterparam ib3 = $&value
  reset
  op >& op-$name
  let p1 = v({p1})
  let n1 = v({n1})
  let stage1 = p1 - n1
  let n2 = v({n2})
  let p2 = v({p2})
  let stage2 = n2 - p2
  let x_ref = v(x) - v(ref)
  print p1 n1 stage1 n2 p2 stage2 x_ref
{stack_lines}
  setplot const
  let setting = setting + 1
end
.endc
.end
