* ----------------------------------------------------------------------
* bias.sp  beta-multiplier reference with start-up
* ----------------------------------------------------------------------
.subckt bias VDD VSS EN VBN VBP

* ---------------------------------------------------------------- core
* weak-inversion beta multiplier, K = 8, so I = n*Vt*ln(8)/R and gm tracks 1/R
NP1  VBN  VBP  VDD  VDD  pmos_rvt  l=40n  nfin=12      $ about 1 uA a fin, VBP near VDD-0.3
NP2  VBP  VBP  VDD  VDD  pmos_rvt  l=40n  nfin=12      $ diode, matches NP1
NN1  VBN  VBN  VSS  VSS  nmos_rvt  l=40n  nfin=12      $ diode, about 1 uA a fin, VBN near 0.3
NN2  VBP  VBN  NR   VSS  nmos_rvt  l=40n  nfin=96      $ K = 8 against NN1
RB   NR   VSS  {7k*rscale}                              $ sets the core current

* ---------------------------------------------------------------- power-down
NI1  ENB  EN   VDD  VDD  pmos_rvt  l=20n  nfin=1       $ enable inverter
NI2  ENB  EN   VSS  VSS  nmos_rvt  l=20n  nfin=1
NPD  VBN  ENB  VSS  VSS  nmos_rvt  l=20n  nfin=2       $ parks VBN at VSS
NPU  VBP  EN   VDD  VDD  pmos_rvt  l=20n  nfin=2       $ parks VBP at VDD

* ---------------------------------------------------------------- start-up
* ST rises while VBN sits low and kicks current from VBP into VBN
NS1  ST   VBN  VDD  VDD  pmos_rvt  l=200n nfin=1       $ weak pull-up, loses to NS2 once VBN is up
NS2  ST   VBN  VSS  VSS  nmos_lvt  l=20n  nfin=2       $ sense of VBN
NS3  ST   ENB  VSS  VSS  nmos_rvt  l=20n  nfin=2       $ holds ST low while disabled
NS4  VBP  ST   VBN  VSS  nmos_lvt  l=20n  nfin=1       $ kick device

* ---------------------------------------------------------------- wiring
CW1  VBN  VSS  {cwire}
CW2  VBP  VSS  {cwire}
CW3  NR   VSS  {cwire}
CW4  ENB  VSS  {cwire}
CW5  ST   VSS  {cwire}
.ends bias
