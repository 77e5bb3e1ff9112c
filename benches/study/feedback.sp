* DC current into X from a move of REF, with X held at REF
{header}
XDUT X REF VDD 0 IB1 IB2 IB3 {top}
VDD VDD 0 'vdd'
VREF REF 0 'vdd/2+shift'
IB1 0 IB1 'ib1'
IB2 0 IB2 'ib2'
IB3 0 IB3 'ib3'
VX X REF 0

.control
let resistance = {resistance}
let capacitance = {capacitance}
compose ib1_values values {ib1_values}
compose ib2_values values {ib2_values}
compose ib3_values values {ib3_values}
let setting = 0
while setting < 3
  let value = ib1_values[setting]
  alterparam ib1 = $&value
  let value = ib2_values[setting]
  alterparam ib2 = $&value
  let value = ib3_values[setting]
  alterparam ib3 = $&value
  alterparam shift = -0.005
  reset
  op
  let below = i(vx)
  set below_value = "$&below"
  alterparam shift = 0.005
  reset
  op
  let r_k_go1 = resistance*abs(i(vx) - $below_value)/0.01
  print r_k_go1
  alterparam shift = 0
  setplot const
  let setting = setting + 1
end
.endc
.end
