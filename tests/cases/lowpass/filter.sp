* Low-pass filter at its middle setting, VIN and VREF at VDD/2
.option gmin=1e-15 abstol=1e-16 reltol=1e-4
XDUT VIN VOUT VREF VDD 0 IB1 IB2 IB3 lowpass
VDD VDD 0 'vdd'
VREF VREF 0 'vdd/2'
VIN VIN 0 dc 'vdd/2' ac 1
CL VOUT 0 1e-12
IB1 0 IB1 'ib1_middle'
IB2 0 IB2 'ib2_middle'
IB3 0 IB3 'ib3_middle'
