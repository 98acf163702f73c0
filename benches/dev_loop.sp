luazi-clock behavioural development loop
* ----------------------------------------------------------------------
* dev_loop.sp  behavioural sub-sampling loop for settling the numbers
* ----------------------------------------------------------------------
* A development deck only: ideal elements stand in for every block, so it
* settles loop numbers and is never a sign-off figure. Run it by hand with
*   ngspice -b benches/dev_loop.sp
* from a folder holding a .spiceinit, or through make dev-loop.

.param vdd    = 0.7
.param fref   = 250e6
.param f0     = 6.0e9
.param kv     = 2.8e9
.param slope  = 15e-3/1e-12
.param gm     = 6.6e-6
.param rfilt  = 2k
.param c1     = 100p
.param c2     = 2p
.param vlock  = 0.325
.param dvpre  = 5m
.param tstart = 40p

* ---------------------------------------------------------------- reference
Vref  ref 0 PULSE(0 {vdd} {tstart} 30p 30p {0.5/fref-30p} {1/fref})
Rsck  ref sck 100
Csck  sck 0 10f
Bpulse pulse 0 V = v(sck) < {vdd/2} ? {vdd} : 0

* ---------------------------------------------------------------- oscillator
* phase in cycles on a 1 F capacitor; output edge slope set by the gain k
Bfreq 0 phase I = {f0} + {kv}*(v(vctrl) - {vlock})
Cphase phase 0 1
Bosc osc 0 V = {vdd/2} + {vdd/2}*tanh({slope/(vdd/2*6.2832*f0)}*sin(6.2832*v(phase)))

* ---------------------------------------------------------------- sampler
Ssamp osc vs sck 0 track
.model track sw vt={vdd/2} vh=0 ron=500 roff=1e12
Cs    vs 0 8f

* ---------------------------------------------------------------- pump
Bpump 0 vctrl I = {gm}*({vdd/2} - v(vs)) * (v(pulse) > {vdd/2} ? 1 : 0)

* ---------------------------------------------------------------- filter
Rf    vctrl c1top {rfilt}
C1    c1top 0 {c1}
C2    vctrl 0 {c2}

.ic v(c1top)={vlock+dvpre} v(vctrl)={vlock+dvpre} v(phase)=0.25
.options method=trap
.tran 3p 1u 0 3p uic
.control
run
wrdata dev_loop.dat v(osc) v(sck) v(vctrl)
.endc
.end
