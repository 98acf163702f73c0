* ----------------------------------------------------------------------
* filter.sp  loop filter with switched hold ladder
* ----------------------------------------------------------------------
.subckt filter VDD VSS VCTRL C1TOP HOLD HSEL1 HSEL0

* ---------------------------------------------------------------- loop filter
RZ   VCTRL C1TOP {2k*rscale}
C1   C1TOP VSS   {100p*cscale}
C2   VCTRL VSS   {2p*cscale}

* ---------------------------------------------------------------- ladder
* about 1 kOhm in all, so the tap and switches settle C1 with tau under 80 ns
NLP  LT    HOLDB VDD   VDD  pmos_lvt  l=20n  nfin=64    $ ladder off while HOLD is low
RL4  LT    VH    {345*rscale}
RL3  VH    VM    {150*rscale}
RL2  VM    VL    {200*rscale}
RL1  VL    LB    {295*rscale}
NLN  LB    HOLD  VSS   VSS  nmos_lvt  l=20n  nfin=64

* ---------------------------------------------------------------- select tree
* 00 VM, 01 VL, 10 VH, 11 VM
NS1N P0    HSEL1 VH    VSS  nmos_lvt  l=20n  nfin=48   $ P0 = HSEL1 ? VH : VM
NS1P P0    H1B   VH    VDD  pmos_lvt  l=20n  nfin=48
NS2N P0    H1B   VM    VSS  nmos_lvt  l=20n  nfin=48
NS2P P0    HSEL1 VM    VDD  pmos_lvt  l=20n  nfin=48
NS3N P1    HSEL1 VM    VSS  nmos_lvt  l=20n  nfin=48   $ P1 = HSEL1 ? VM : VL
NS3P P1    H1B   VM    VDD  pmos_lvt  l=20n  nfin=48
NS4N P1    H1B   VL    VSS  nmos_lvt  l=20n  nfin=48
NS4P P1    HSEL1 VL    VDD  pmos_lvt  l=20n  nfin=48
NS5N Q     HSEL0 P1    VSS  nmos_lvt  l=20n  nfin=48   $ Q = HSEL0 ? P1 : P0
NS5P Q     H0B   P1    VDD  pmos_lvt  l=20n  nfin=48
NS6N Q     H0B   P0    VSS  nmos_lvt  l=20n  nfin=48
NS6P Q     HSEL0 P0    VDD  pmos_lvt  l=20n  nfin=48
NHN  C1TOP HOLD  Q     VSS  nmos_lvt  l=20n  nfin=48   $ hold gate
NHP  C1TOP HOLDB Q     VDD  pmos_lvt  l=20n  nfin=48

* ---------------------------------------------------------------- inverters
NI1P H1B   HSEL1 VDD   VDD  pmos_rvt  l=20n  nfin=2
NI1N H1B   HSEL1 VSS   VSS  nmos_rvt  l=20n  nfin=2
NI0P H0B   HSEL0 VDD   VDD  pmos_rvt  l=20n  nfin=2
NI0N H0B   HSEL0 VSS   VSS  nmos_rvt  l=20n  nfin=2
NIHP HOLDB HOLD  VDD   VDD  pmos_rvt  l=20n  nfin=2
NIHN HOLDB HOLD  VSS   VSS  nmos_rvt  l=20n  nfin=2

* ---------------------------------------------------------------- wiring
CW01 LT    VSS {cwire}
CW02 VH    VSS {cwire}
CW03 VM    VSS {cwire}
CW04 VL    VSS {cwire}
CW05 LB    VSS {cwire}
CW06 P0    VSS {cwire}
CW07 P1    VSS {cwire}
CW08 Q     VSS {cwire}
CW09 H1B   VSS {cwire}
CW10 H0B   VSS {cwire}
CW11 HOLDB VSS {cwire}
CW12 VCTRL VSS {cwire}
CW13 C1TOP VSS {cwire}
.ends filter
