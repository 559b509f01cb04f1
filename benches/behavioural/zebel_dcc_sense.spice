.subckt zebel_dcc_sense vdda vssa tap vsense vref
* mean of the sensed tap through 20 ns
rsense tap vsense 20k
csense vsense vssa 1p
eref vref vssa vdda vssa 0.5
.ends zebel_dcc_sense
