* Multiplier factor, cut-off, loop phase margin and supply current
{header}
XDUT X REF VDD 0 IB1 IB2 IB3 {top}
VDD VDD 0 'vdd'
VREF REF 0 'vdd/2'
IB1 0 IB1 'ib1'
IB2 0 IB2 'ib2'
IB3 0 IB3 'ib3'
RDC X REF '2*resistance'
IAC 0 X dc 0 ac 1
* A second multiplier whose third OTA runs at 1 pA gives the admittance of
* everything but the multiplied current, so that the loop can be isolated
XOFF XO REF VDD 0 IB1O IB2O IB3O {top}
IB1O 0 IB1O 'ib1'
IB2O 0 IB2O 'ib2'
IB3O 0 IB3O 1p
RDCO XO REF '2*resistance'
IACO 0 XO dc 0 ac 1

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
  reset
  op
  let idd_na = -i(vdd)*1e9
  let gm1_ns = ({gm1})*1e9
  let copy_ratio = {copy_ratio}
  let junction_ratio = {junction_ratio}
  let f_read = 0.1*gm1_ns*1e-9/(2*pi*capacitance)
  print idd_na gm1_ns copy_ratio junction_ratio f_read
  set f_read_value = "$&f_read"

  * Read k from the admittance at a tenth of Gm1/(2 pi C)
  ac dec 20 1m 1meg
  let ceq = imag(1/v(x))/(2*pi*frequency)
  meas ac ceq_read find ceq at=$f_read_value
  let k = ceq_read/capacitance - 1
  let fc_hz = 1/(2*pi*k*resistance*capacitance)
  print k fc_hz

  * Loop gain of the filter's resistance and the multiplied current's admittance
  let added = 1/v(x) - 1/v(xo)
  let loop_magnitude = abs(resistance*added)
  let loop_phase = ph(resistance*added)*180/pi
  let loop_peak = vecmax(loop_magnitude)
  print loop_peak
  if loop_peak > 1
    meas ac f_cross when loop_magnitude=1 fall=last
    meas ac phase_cross find loop_phase at=f_cross
    let pm_deg = 180 - abs(phase_cross)
    print f_cross pm_deg
  end
  setplot const
  let setting = setting + 1
end
.endc
.end
