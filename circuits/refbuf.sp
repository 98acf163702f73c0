* ----------------------------------------------------------------------
* refbuf.sp  reference squarer, sampling clocks and pump pulse
* ----------------------------------------------------------------------

.subckt refbuf VDD VSS REF SCK SCKB PULSE REFO

* ---------------------------------------------------------------- squarer
* small input stage, one kit inverter drives REF
NPA    NA     REF    VDD    VDD  pmos_rvt  l=20n  nfin=2   $ light load on the kit driver
NNA    NA     REF    VSS    VSS  nmos_rvt  l=20n  nfin=2
NPX    NX     NA     VDD    VDD  pmos_rvt  l=20n  nfin=3   $ drives one NOR input
NNX    NX     NA     VSS    VSS  nmos_rvt  l=20n  nfin=3

* ---------------------------------------------------------------- logic clock
* own inverter keeps the flip-flop load off the sampling path
NPO    REFO   NA     VDD    VDD  pmos_rvt  l=20n  nfin=2   $ one kit flip-flop clock
NNO    REFO   NA     VSS    VSS  nmos_rvt  l=20n  nfin=2

* ---------------------------------------------------------------- track phase
* NOR of NA and delayed PULSE, series pmos doubled for equal edges
NP1A   P1M    PDLY   VDD    VDD  pmos_rvt  l=20n  nfin=4
NP1B   PHI1   NA     P1M    VDD  pmos_rvt  l=20n  nfin=4
NN1A   PHI1   NA     VSS    VSS  nmos_rvt  l=20n  nfin=2
NN1B   PHI1   PDLY   VSS    VSS  nmos_rvt  l=20n  nfin=2

* ---------------------------------------------------------------- SCK driver
* Four fins, not two: with two, the doubled wire load slowed SCK's fall
* enough at ff to cut the sampled slope by 11%.
NPK1   SCKN   PHI1   VDD    VDD  pmos_rvt  l=20n  nfin=4
NNK1   SCKN   PHI1   VSS    VSS  nmos_rvt  l=20n  nfin=4
* wide pull-down gives the sharp falling edge that samples
NPK2   SCK    SCKN   VDD    VDD  pmos_rvt  l=20n  nfin=4
NNK2   SCK    SCKN   VSS    VSS  nmos_rvt  l=20n  nfin=6
* always-on pass gate stands in for one inverter delay, so SCKB lines up
* with SCK, one fin a side holds the skew near 2 ps
NPKB   SCKB   VSS    SCKN   VDD  pmos_rvt  l=20n  nfin=1
NNKB   SCKB   VDD    SCKN   VSS  nmos_rvt  l=20n  nfin=1

* ---------------------------------------------------------------- hold phase
* NOR of NX and delayed SCK, sized as the track phase
NP2A   P2M    SDLY   VDD    VDD  pmos_rvt  l=20n  nfin=4
NP2B   PHI2   NX     P2M    VDD  pmos_rvt  l=20n  nfin=4
NN2A   PHI2   NX     VSS    VSS  nmos_rvt  l=20n  nfin=2
NN2B   PHI2   SDLY   VSS    VSS  nmos_rvt  l=20n  nfin=2

* ---------------------------------------------------------------- pulse timer
* PULSE ends when CT, charged through RT from the start of the hold phase,
* reaches the trip of a replica of the pump's VREF inverter. S is set by the
* same kinds of R and C in the slope network and by the same trip level, so
* S x tau holds over the passives and tracks that trip to first order.
NPT1   PHB    PHI2   VDD    VDD  pmos_rvt  l=20n  nfin=2   $ drives the charge and reset gates
NNT1   PHB    PHI2   VSS    VSS  nmos_rvt  l=20n  nfin=2
NPTC   TC     PHB    VDD    VDD  pmos_lvt  l=20n  nfin=4   $ on-resistance under 3% of RT
* RT leaves the ss timer 300 ps ahead of the half period, so that a sampling
* edge delayed by up to 250 ps still cannot cut PULSE.
RT     TC     TR     {75e3*rscale}                          $ sets tau with CT, 1.19 ns at tt
CT     TR     VSS    {20e-15*cscale}                        $ 40 times the device load on TR
NNTR   TR     PHB    VSS    VSS  nmos_rvt  l=20n  nfin=2   $ empties CT within the track phase
NPTD   TN     TR     VDD    VDD  pmos_rvt  l=20n  nfin=1   $ replica of the pump's VREF inverter
NNTD   TN     TR     VSS    VSS  nmos_rvt  l=20n  nfin=1
NPTE   TP     TN     VDD    VDD  pmos_rvt  l=20n  nfin=1   $ sharpens the slow trip
NNTE   TP     TN     VSS    VSS  nmos_rvt  l=20n  nfin=1
NPTF   TQ     TP     VDD    VDD  pmos_rvt  l=20n  nfin=2   $ drives the NAND input
NNTF   TQ     TP     VSS    VSS  nmos_rvt  l=20n  nfin=2

* ---------------------------------------------------------------- PULSE driver
* NAND of the hold phase and the timer, series nmos doubled for equal edges
NPU1A  PULN   PHI2   VDD    VDD  pmos_rvt  l=20n  nfin=2
NPU1B  PULN   TQ     VDD    VDD  pmos_rvt  l=20n  nfin=2
NNU1A  PULN   PHI2   PUM    VSS  nmos_rvt  l=20n  nfin=4
NNU1B  PUM    TQ     VSS    VSS  nmos_rvt  l=20n  nfin=4
* 4 fins for the pump's gating switches
NPU2   PULSE  PULN   VDD    VDD  pmos_rvt  l=20n  nfin=4
NNU2   PULSE  PULN   VSS    VSS  nmos_rvt  l=20n  nfin=4

* ---------------------------------------------------------------- guard delays
* Feedback is taken after the drivers so that the non-overlap holds at the
* ports. Single-fin inverters and small caps set the guard. PULSE starts one
* guard after SCK falls, and SCK rises one guard after PULSE falls or the
* half period ends, whichever is later.
NPS1   SD1    SCK    VDD    VDD  pmos_rvt  l=20n  nfin=1   $ slow on purpose
NNS1   SD1    SCK    VSS    VSS  nmos_rvt  l=20n  nfin=1
NPS2   SDLY   SD1    VDD    VDD  pmos_rvt  l=20n  nfin=1
NNS2   SDLY   SD1    VSS    VSS  nmos_rvt  l=20n  nfin=1
NPP1   PD1    PULSE  VDD    VDD  pmos_rvt  l=20n  nfin=1
NNP1   PD1    PULSE  VSS    VSS  nmos_rvt  l=20n  nfin=1
NPP2   PDLY   PD1    VDD    VDD  pmos_rvt  l=20n  nfin=1
NNP2   PDLY   PD1    VSS    VSS  nmos_rvt  l=20n  nfin=1
* guard caps set about 40 ps of non-overlap at tt
CGS    SD1    VSS    {0.5e-15*cscale}
CGP    PD1    VSS    {0.35e-15*cscale}

* ---------------------------------------------------------------- wire load
CWA    NA     VSS    {cwire}
CWX    NX     VSS    {cwire}
CWO    REFO   VSS    {cwire}
CW1M   P1M    VSS    {cwire}
CW1    PHI1   VSS    {cwire}
CWKN   SCKN   VSS    {cwire}
CWK    SCK    VSS    {cwire}
CWKB   SCKB   VSS    {cwire}
CW2M   P2M    VSS    {cwire}
CW2    PHI2   VSS    {cwire}
CWTB   PHB    VSS    {cwire}
CWTC   TC     VSS    {cwire}
CWTR   TR     VSS    {cwire}
CWTN   TN     VSS    {cwire}
CWTP   TP     VSS    {cwire}
CWTQ   TQ     VSS    {cwire}
CWUM   PUM    VSS    {cwire}
CWUN   PULN   VSS    {cwire}
CWU    PULSE  VSS    {cwire}
CWS1   SD1    VSS    {cwire}
CWSD   SDLY   VSS    {cwire}
CWP1   PD1    VSS    {cwire}
CWPD   PDLY   VSS    {cwire}

.ends refbuf
