* Multiplier DC shift over mismatch samples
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
let resistance = {resistance}
let capacitance = {capacitance}
* Draw each sample at its own fixed seed, from 1 because ngspice takes
* a seed of 0 as a request for a random one
let sample = 0
while sample < {samples}
  let seed = sample + 1
  setseed $&seed
  reset
  op
  let x_shift_mv = (v(x)-v(ref))*1e3
  let stage1_mv = ({stage1})*1e3
  let stage2_mv = ({stage2})*1e3
  let copy_ratio = {copy_ratio}
  let junction_ratio = {junction_ratio}
  print x_shift_mv stage1_mv stage2_mv copy_ratio junction_ratio
  let sample = sample + 1
end
.endc
.end
