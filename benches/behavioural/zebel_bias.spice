.subckt zebel_bias vdda vssa en ib_sf ib_dcc ib_mon ib_mon8 vhi vlo
bsf vdda ib_sf i = 20u*(v(en, vssa) > 0.9)
bdcc vdda ib_dcc i = 20u*(v(en, vssa) > 0.9)
bmon vdda ib_mon i = 2u*(v(en, vssa) > 0.9)
bmon8 vdda ib_mon8 i = 2u*(v(en, vssa) > 0.9)
ehi vhi vssa vdda vssa 0.7
elo vlo vssa vdda vssa 0.35
.ends zebel_bias
