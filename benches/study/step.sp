* Multiplier settling after a small current step through the filter's resistance
{header}
XDUT X REF VDD 0 IB1 IB2 IB3 {top}
VDD VDD 0 'vdd'
VREF REF 0 'vdd/2'
IB1 0 IB1 'ib1'
IB2 0 IB2 'ib2'
IB3 0 IB3 'ib3'
RF X REF 'resistance'
IAC 0 X dc 0 ac 1
* A 1 mV step at X, applied a little after the start
ISTEP REF X pulse(0 '1e-3/resistance' 'tstart' 1m 1m 1e9 2e9)

.control
let resistance = {resistance}
let capacitance = {capacitance}
* Take the time constant R (1 + k) C from the admittance
op
let f_read = 0.1*({gm1})/(2*pi*capacitance)
set f_read_value = "$&f_read"
ac dec 20 1m 10k
let ceq = imag(1/v(x) - 1/resistance)/(2*pi*frequency)
meas ac ceq_read find ceq at=$f_read_value
let tau = resistance*ceq_read
print tau

* Step a tenth of tau after the start, and run ten time constants
let tstart = tau/10
let tstop = tstart + 10*tau
let tmax = tau/200
let first_end = tstart + tau
let last_start = tstart + 9*tau
set tstart_value = "$&tstart"
set tstop_value = "$&tstop"
set tmax_value = "$&tmax"
set first_end_value = "$&first_end"
set last_start_value = "$&last_start"
alterparam tstart = $tstart_value
reset
tran $tmax_value $tstop_value
meas tran first_pp pp v(x) from=$tstart_value to=$first_end_value
meas tran last_pp pp v(x) from=$last_start_value to=$tstop_value
let settle_ratio = last_pp/first_pp
print settle_ratio
.endc
.end
