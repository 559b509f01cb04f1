.subckt zebel_sf vdda vssa vdac ib_sf vctrl
rload ib_sf vssa 10k
* vctrl follows vdac less a fixed drop, 1 ns time constant
esf nsf vssa vdac vssa 1
rsf nsf vctrl 1k
csf vctrl vssa 1p
.ends zebel_sf
