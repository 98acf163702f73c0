* wire_double.sp  doubled wire load on every local net
.param cwire=0.30e-15
