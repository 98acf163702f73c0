* ----------------------------------------------------------------------
* ring.sp  three-stage banded ring oscillator
* ----------------------------------------------------------------------

.subckt ring VDD VSS VCTRL BAND3 BAND2 BAND1 BAND0 EN OSC_S OSC_D OSC_O

* ---------------------------------------------------------------- stage 1
* 128 fins put the ring near 1 mW at 6 GHz, sized for noise rather than speed
NP1   TAP1  TAP3   VDD    VDD  pmos_rvt   l=20n nfin=128
NN1   TAP1  TAP3   FOOT1  VSS  nmos_rvt   l=20n nfin=128
* fixed footer on EN, light starving by VCTRL, slvt so that Kv holds from 0.15 V
NF1   FOOT1 EN     VSS    VSS  nmos_rvt   l=20n nfin=32
NV1   FOOT1 VCTRL  TAIL1  VSS  nmos_slvt  l=20n nfin=16
NE1   TAIL1 EN     VSS    VSS  nmos_rvt   l=20n nfin=32
NU1   TAP1  EN     VDD    VDD  pmos_rvt   l=20n nfin=2    $ holds the tap high when stopped
CX1   TAP1  VSS    {16f*cscale}                       $ fixed load sets the fastest band
* Bank switches sit in series on the tap side, on while the bit is low, so code 0
* is the slowest. A switch on the ground side leaves the off plate floating, and
* it was pumped to -0.65 V, which stopped runs with timestep too small. Switch fins
* follow the capacitor weight, so every bit has the same time constant.
NS13  SW13  BAND3  TAP1   VDD  pmos_rvt   l=20n nfin=128
NS12  SW12  BAND2  TAP1   VDD  pmos_rvt   l=20n nfin=64
NS11  SW11  BAND1  TAP1   VDD  pmos_rvt   l=20n nfin=32
NS10  SW10  BAND0  TAP1   VDD  pmos_rvt   l=20n nfin=16
CB13  SW13  VSS    {88f*cscale}
CB12  SW12  VSS    {44f*cscale}
CB11  SW11  VSS    {22f*cscale}
CB10  SW10  VSS    {11f*cscale}

* ---------------------------------------------------------------- stage 2
NP2   TAP2  TAP1   VDD    VDD  pmos_rvt   l=20n nfin=128
NN2   TAP2  TAP1   FOOT2  VSS  nmos_rvt   l=20n nfin=128
NF2   FOOT2 EN     VSS    VSS  nmos_rvt   l=20n nfin=32
NV2   FOOT2 VCTRL  TAIL2  VSS  nmos_slvt  l=20n nfin=16
NE2   TAIL2 EN     VSS    VSS  nmos_rvt   l=20n nfin=32
NU2   TAP2  EN     VDD    VDD  pmos_rvt   l=20n nfin=2
CX2   TAP2  VSS    {16f*cscale}
NS23  SW23  BAND3  TAP2   VDD  pmos_rvt   l=20n nfin=128
NS22  SW22  BAND2  TAP2   VDD  pmos_rvt   l=20n nfin=64
NS21  SW21  BAND1  TAP2   VDD  pmos_rvt   l=20n nfin=32
NS20  SW20  BAND0  TAP2   VDD  pmos_rvt   l=20n nfin=16
CB23  SW23  VSS    {88f*cscale}
CB22  SW22  VSS    {44f*cscale}
CB21  SW21  VSS    {22f*cscale}
CB20  SW20  VSS    {11f*cscale}

* ---------------------------------------------------------------- stage 3
NP3   TAP3  TAP2   VDD    VDD  pmos_rvt   l=20n nfin=128
NN3   TAP3  TAP2   FOOT3  VSS  nmos_rvt   l=20n nfin=128
NF3   FOOT3 EN     VSS    VSS  nmos_rvt   l=20n nfin=32
NV3   FOOT3 VCTRL  TAIL3  VSS  nmos_slvt  l=20n nfin=16
NE3   TAIL3 EN     VSS    VSS  nmos_rvt   l=20n nfin=32
NU3   TAP3  EN     VDD    VDD  pmos_rvt   l=20n nfin=2
CX3   TAP3  VSS    {16f*cscale}
NS33  SW33  BAND3  TAP3   VDD  pmos_rvt   l=20n nfin=128
NS32  SW32  BAND2  TAP3   VDD  pmos_rvt   l=20n nfin=64
NS31  SW31  BAND1  TAP3   VDD  pmos_rvt   l=20n nfin=32
NS30  SW30  BAND0  TAP3   VDD  pmos_rvt   l=20n nfin=16
CB33  SW33  VSS    {88f*cscale}
CB32  SW32  VSS    {44f*cscale}
CB31  SW31  VSS    {22f*cscale}
CB30  SW30  VSS    {11f*cscale}

* ---------------------------------------------------------------- isolation
* same fins as the ring inverters, so each tap sees an equal load
NPS   OSC_S  TAP1   VDD    VDD  pmos_rvt   l=20n nfin=128
NNS   OSC_S  TAP1   VSS    VSS  nmos_rvt   l=20n nfin=128
NPD   OSC_D  TAP2   VDD    VDD  pmos_rvt   l=20n nfin=128
NND   OSC_D  TAP2   VSS    VSS  nmos_rvt   l=20n nfin=128
NPO   OSC_O  TAP3   VDD    VDD  pmos_rvt   l=20n nfin=128
NNO   OSC_O  TAP3   VSS    VSS  nmos_rvt   l=20n nfin=128

* ---------------------------------------------------------------- wire load
CW01  TAP1   VSS {cwire}
CW02  TAP2   VSS {cwire}
CW03  TAP3   VSS {cwire}
CW04  FOOT1  VSS {cwire}
CW05  FOOT2  VSS {cwire}
CW06  FOOT3  VSS {cwire}
CW07  TAIL1  VSS {cwire}
CW08  TAIL2  VSS {cwire}
CW09  TAIL3  VSS {cwire}
CW10  SW13   VSS {cwire}
CW11  SW12   VSS {cwire}
CW12  SW11   VSS {cwire}
CW13  SW10   VSS {cwire}
CW14  SW23   VSS {cwire}
CW15  SW22   VSS {cwire}
CW16  SW21   VSS {cwire}
CW17  SW20   VSS {cwire}
CW18  SW33   VSS {cwire}
CW19  SW32   VSS {cwire}
CW20  SW31   VSS {cwire}
CW21  SW30   VSS {cwire}
CW22  OSC_S  VSS {cwire}
CW23  OSC_D  VSS {cwire}
CW24  OSC_O  VSS {cwire}

.ends ring
