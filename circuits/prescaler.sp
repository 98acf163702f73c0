* ----------------------------------------------------------------------
* prescaler.sp  divide-by-8 from three TSPC toggle stages
* ----------------------------------------------------------------------

.subckt prescaler VDD VSS OSC_D PRE

* ---------------------------------------------------------------- stage 1, divide by 2
* each stage is a positive-edge TSPC flip-flop whose inverted output feeds its own input
* 3 and 4 fins, because this stage is clocked at the full ring rate
NP11  A1    Q1     VDD   VDD  pmos_rvt   l=20n nfin=4
NP12  X1    OSC_D  A1    VDD  pmos_rvt   l=20n nfin=4
NN11  X1    Q1     VSS   VSS  nmos_rvt   l=20n nfin=2
NP13  Y1    OSC_D  VDD   VDD  pmos_rvt   l=20n nfin=3
NN12  Y1    X1     B1    VSS  nmos_rvt   l=20n nfin=4
NN13  B1    OSC_D  VSS   VSS  nmos_rvt   l=20n nfin=4
NP14  Q1    Y1     VDD   VDD  pmos_rvt   l=20n nfin=3
NN14  Q1    OSC_D  C1    VSS  nmos_rvt   l=20n nfin=4
NN15  C1    Y1     VSS   VSS  nmos_rvt   l=20n nfin=4

* ---------------------------------------------------------------- stage 2, divide by 4
* near-minimum fins at a quarter of the ring rate
NP21  A2    Q2     VDD   VDD  pmos_rvt   l=20n nfin=2
NP22  X2    Q1     A2    VDD  pmos_rvt   l=20n nfin=2
NN21  X2    Q2     VSS   VSS  nmos_rvt   l=20n nfin=1
NP23  Y2    Q1     VDD   VDD  pmos_rvt   l=20n nfin=2
NN22  Y2    X2     B2    VSS  nmos_rvt   l=20n nfin=2
NN23  B2    Q1     VSS   VSS  nmos_rvt   l=20n nfin=2
NP24  Q2    Y2     VDD   VDD  pmos_rvt   l=20n nfin=2
NN24  Q2    Q1     C2    VSS  nmos_rvt   l=20n nfin=2
NN25  C2    Y2     VSS   VSS  nmos_rvt   l=20n nfin=2

* ---------------------------------------------------------------- stage 3, divide by 8
* stage 2 sizes at an eighth of the ring rate
NP31  A3    Q3     VDD   VDD  pmos_rvt   l=20n nfin=2
NP32  X3    Q2     A3    VDD  pmos_rvt   l=20n nfin=2
NN31  X3    Q3     VSS   VSS  nmos_rvt   l=20n nfin=1
NP33  Y3    Q2     VDD   VDD  pmos_rvt   l=20n nfin=2
NN32  Y3    X3     B3    VSS  nmos_rvt   l=20n nfin=2
NN33  B3    Q2     VSS   VSS  nmos_rvt   l=20n nfin=2
NP34  Q3    Y3     VDD   VDD  pmos_rvt   l=20n nfin=2
NN34  Q3    Q2     C3    VSS  nmos_rvt   l=20n nfin=2
NN35  C3    Y3     VSS   VSS  nmos_rvt   l=20n nfin=2

* ---------------------------------------------------------------- output
* Q3 floats while Q2 is low, so a static 2-fin inverter drives the counter clock
NPO   PRE   Q3     VDD   VDD  pmos_rvt   l=20n nfin=2
NNO   PRE   Q3     VSS   VSS  nmos_rvt   l=20n nfin=2

* ---------------------------------------------------------------- wire load
CW01  A1    VSS {cwire}
CW02  X1    VSS {cwire}
CW03  Y1    VSS {cwire}
CW04  B1    VSS {cwire}
CW05  Q1    VSS {cwire}
CW06  C1    VSS {cwire}
CW07  A2    VSS {cwire}
CW08  X2    VSS {cwire}
CW09  Y2    VSS {cwire}
CW10  B2    VSS {cwire}
CW11  Q2    VSS {cwire}
CW12  C2    VSS {cwire}
CW13  A3    VSS {cwire}
CW14  X3    VSS {cwire}
CW15  Y3    VSS {cwire}
CW16  B3    VSS {cwire}
CW17  Q3    VSS {cwire}
CW18  C3    VSS {cwire}
CW19  PRE   VSS {cwire}

.ends prescaler
