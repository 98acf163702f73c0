* ----------------------------------------------------------------------
* outbuf.sp  duty-corrected clock driver and spine stub
* ----------------------------------------------------------------------

.subckt outbuf VDD VSS OSC_O CLKOUT

* ---------------------------------------------------------------- trimmed first stage
* VADJ strengthens the pull-down and weakens the pull-up as it rises, which
* raises the duty at CLKOUT. The fixed legs keep N1 moving at either end of
* the range, so the loop never sees a stuck stage.
* fixed legs at 1:2 settle VADJ near VDD/2 at tt
NP1F   N1     OSC_O  VDD    VDD  pmos_rvt   l=20n  nfin=1
NN1F   N1     OSC_O  VSS    VSS  nmos_rvt   l=20n  nfin=2
* trimmed legs of 8 fins reach 50% at ff and 5.0 GHz
NP1T   N1     OSC_O  HEAD   VDD  pmos_rvt   l=20n  nfin=8
NN1T   N1     OSC_O  FOOT   VSS  nmos_rvt   l=20n  nfin=8
* slvt so that the trim still acts with VADJ near either rail
NPH    HEAD   VADJ   VDD    VDD  pmos_slvt  l=20n  nfin=8
NNF    FOOT   VADJ   VSS    VSS  nmos_slvt  l=20n  nfin=8
* slows N1, so that VADJ of 0.15 to 0.55 V spans about 31 to 63% at ff
CN1    N1     VSS    {4e-15*cscale}

* ---------------------------------------------------------------- taper
* fanout near 3 a stage
NP2    N2     N1     VDD    VDD  pmos_rvt   l=20n  nfin=6
NN2    N2     N1     VSS    VSS  nmos_rvt   l=20n  nfin=6
NP3    N3     N2     VDD    VDD  pmos_rvt   l=20n  nfin=16
NN3    N3     N2     VSS    VSS  nmos_rvt   l=20n  nfin=16
* driver sized for 20 fF of stub and the 5 fF receiver
NP4    SPINE0 N3     VDD    VDD  pmos_rvt   l=20n  nfin=40
NN4    SPINE0 N3     VSS    VSS  nmos_rvt   l=20n  nfin=40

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
NPR    RXOUT  CLKOUT VDD    VDD  pmos_rvt   l=20n  nfin=46
NNR    RXOUT  CLKOUT VSS    VSS  nmos_rvt   l=20n  nfin=46

* ---------------------------------------------------------------- duty sense
* averages over 0.8 ns and draws under 9 uA from the stub's end
RAVG   CLKOUT AVG    {40e3*rscale}
CAVG   AVG    VSS    {20e-15*cscale}
* VDD/2 from an equal pair, so the ratio holds over the passive corners
RREFH  VDD    REF    {200e3*rscale}
RREFL  REF    VSS    {200e3*rscale}
CREF   REF    VSS    {5e-15*cscale}

* ---------------------------------------------------------------- integrator
* Long devices hold AVG within 3 mV of REF over the trim range. 16 input
* fins keep the pair's offset near 4 mV a sigma.
NI1    MIRROR REF    TAIL   VSS  nmos_slvt  l=100n nfin=16
NI2    VADJ   AVG    TAIL   VSS  nmos_slvt  l=100n nfin=16
NL1    MIRROR MIRROR VDD    VDD  pmos_rvt   l=100n nfin=8
NL2    VADJ   MIRROR VDD    VDD  pmos_rvt   l=100n nfin=8
* gate on the rail, since no bias line reaches this block
NT     TAIL   VDD    VSS    VSS  nmos_rvt   l=100n nfin=1
* Returns only to VSS, so that an .ic on VADJ is its start value. It sets
* settling near 8 ns with the 0.8 ns average.
CADJ   VADJ   VSS    {80e-15*cscale}

* ---------------------------------------------------------------- wire load
CW1    N1     VSS    {cwire}
CW2    N2     VSS    {cwire}
CW3    N3     VSS    {cwire}
CW4    SPINE0 VSS    {cwire}
CW5    SPINE1 VSS    {cwire}
CW6    SPINE2 VSS    {cwire}
CW7    CLKOUT VSS    {cwire}
CW8    RXOUT  VSS    {cwire}
CW9    HEAD   VSS    {cwire}
CW10   FOOT   VSS    {cwire}
CW11   AVG    VSS    {cwire}
CW12   REF    VSS    {cwire}
CW13   MIRROR VSS    {cwire}
CW14   VADJ   VSS    {cwire}
CW15   TAIL   VSS    {cwire}

.ends outbuf
