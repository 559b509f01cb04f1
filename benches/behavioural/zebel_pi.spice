.subckt zebel_pi vdda vssa a b wa1 wa2 wa3 wa4 wa5 wa6 wa7 wa8 wb1 wb2 wb3 wb4 wb5 wb6 wb7 wb8 out
bout out vssa v = 1.8 - v(a, vssa)
.ends zebel_pi
