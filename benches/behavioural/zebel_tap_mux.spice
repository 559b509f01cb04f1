.subckt zebel_tap_mux vdda vssa in0 in1 in2 in3 s0 s1 out
bout out vssa v = (v(s1, vssa) > 0.9) ? ((v(s0, vssa) > 0.9) ? v(in3, vssa) : v(in2, vssa)) : ((v(s0, vssa) > 0.9) ? v(in1, vssa) : v(in0, vssa))
.ends zebel_tap_mux
