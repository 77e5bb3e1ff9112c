* Multiplier start-up from zero supply
{header}
XDUT X REF VDD 0 IB1 IB2 IB3 {top}
VDD VDD 0 dc 'vdd' pwl(0 0 1m 'vdd')
VREF REF 0 dc 'vdd/2' pwl(0 0 1m 'vdd/2')
IB1 0 IB1 dc 'ib1' pwl(0 0 1m 'ib1')
IB2 0 IB2 dc 'ib2' pwl(0 0 1m 'ib2')
IB3 0 IB3 dc 'ib3' pwl(0 0 1m 'ib3')
RDC X REF '2*resistance'

.control
let resistance = {resistance}
let capacitance = {capacitance}
* Common mode of the first OTA's outputs from the operating point
op
let cm_op_mv = (({startup})-v(ref))*1e3
print cm_op_mv
* The same after a ramp of the supply and the bias currents from zero
tran 10u 400m uic
let cm = (({startup})-v(ref))*1e3
meas tran cm_start_mv find cm at=400m

print cm_start_mv
.endc
.end
