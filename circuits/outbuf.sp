* ----------------------------------------------------------------------
* outbuf.sp  tapered clock driver and spine stub
* ----------------------------------------------------------------------

.subckt outbuf VDD VSS OSC_O CLKOUT

* ---------------------------------------------------------------- taper
* The ring's taps run high for only 43% of a cycle, since VCTRL starves the
* pull-down alone. A 1:4 first stage trips low and rises slowly, which puts
* CLKOUT back near 50%.
NP1    N1     OSC_O  VDD  VDD  pmos_rvt  l=20n  nfin=1
NN1    N1     OSC_O  VSS  VSS  nmos_rvt  l=20n  nfin=4
* fanout near 3 a stage
NP2    N2     N1     VDD  VDD  pmos_rvt  l=20n  nfin=6
NN2    N2     N1     VSS  VSS  nmos_rvt  l=20n  nfin=6
NP3    N3     N2     VDD  VDD  pmos_rvt  l=20n  nfin=16
NN3    N3     N2     VSS  VSS  nmos_rvt  l=20n  nfin=16
* driver sized for 20 fF of stub and the 5 fF receiver
NP4    SPINE0 N3     VDD  VDD  pmos_rvt  l=20n  nfin=40
NN4    SPINE0 N3     VSS  VSS  nmos_rvt  l=20n  nfin=40

* ---------------------------------------------------------------- spine stub
* three pi sections of 33.3 ohm and 6.67 fF, shared end caps merged
RS1    SPINE0 SPINE1 {33.33*rscale}
RS2    SPINE1 SPINE2 {33.33*rscale}
RS3    SPINE2 CLKOUT {33.33*rscale}
CS0    SPINE0 VSS    {3.333e-15*cscale}
CS1    SPINE1 VSS    {6.667e-15*cscale}
CS2    SPINE2 VSS    {6.667e-15*cscale}
CS3    CLKOUT VSS    {3.333e-15*cscale}

* ---------------------------------------------------------------- receiver
* 46 fins a side give about 5 fF of switching gate charge
NPR    RXOUT  CLKOUT VDD  VDD  pmos_rvt  l=20n  nfin=46
NNR    RXOUT  CLKOUT VSS  VSS  nmos_rvt  l=20n  nfin=46

* ---------------------------------------------------------------- wire load
CW1    N1     VSS    {cwire}
CW2    N2     VSS    {cwire}
CW3    N3     VSS    {cwire}
CW4    SPINE0 VSS    {cwire}
CW5    SPINE1 VSS    {cwire}
CW6    SPINE2 VSS    {cwire}
CW7    CLKOUT VSS    {cwire}
CW8    RXOUT  VSS    {cwire}

.ends outbuf
