* ----------------------------------------------------------------------
* comparator.sp  clocked comparator on the held sample
* ----------------------------------------------------------------------

.subckt comparator VDD VSS VS VREF SCK SCKB CEN COMP

* ---------------------------------------------------------------- input switch
* The pair's 0.7 fF on VS cut S by 16% at ff while the sampler tracked, so
* CI meets VS only in the hold phase. SW closes the switch one gate after
* SCK falls, once the sample is held, and opens it again as HD crosses
* mid-supply, about one gate before the latch fires. The charge the switch
* takes from the held VS as it closes goes back as it opens, and the latch's
* kick stays on CI, so VS carries the kick only for about 0.2 ns of PULSE.
NQN  CI    SW    VS    VSS  nmos_slvt  l=20n  nfin=2
NQP  CI    SWB   VS    VDD  pmos_slvt  l=20n  nfin=2

* ---------------------------------------------------------------- preamp
* A symmetric pair. A 1:3 ratioed pair with 1:3 loads was tried: the
* latch's kick recovered three times faster on the low-ohm side and read as
* 15 mV of offset.
NIV  DV    CI    ST    VSS  nmos_slvt  l=20n  nfin=40    $ 1.9 mV sigma a side
NIR  DR    VG    ST    VSS  nmos_slvt  l=20n  nfin=40
RT   ST    VSS   {28k*rscale}                            $ tail, about 8 uA, no bias port
* CI floats through the track phase and followed ST through the pair's
* gate, rising 12 mV as the latch reset moved it, and VS
* took 1.4 mV of that back when the switch closed. CS holds ST still.
CS   ST    VSS   {20f*cscale}
NCV  PA    VC    DV    VSS  nmos_slvt  l=20n  nfin=12    $ cascode keeps the latch's kick off VS
NCR  PB    VC    DR    VSS  nmos_slvt  l=20n  nfin=12
RLV  VDD   PA    {45k*rscale}                            $ 0.18 V drop, gain near 6 against the latch's mismatch
RLR  VDD   PB    {45k*rscale}
* The latch's common-mode kick reached VS through the cascodes as 3 mV and
* came back to the pair as 5 mV of offset, so PA and PB carry added
* capacitance and the latch fires later, once they have settled from the
* track phase.
CA   PA    VSS   {1f*cscale}                             $ the latch's 48-fin gates add the rest
CB   PB    VSS   {1f*cscale}

* ---------------------------------------------------------------- cascode bias
RCA  VDD   VC    {100k*rscale}                           $ VC near 0.7 VDD, 2 uA
RCB  VC    VSS   {233k*rscale}
CC   VC    VSS   {20f*cscale}                            $ holds VC through the latch's kick

* ---------------------------------------------------------------- reference input
* The comparator has no trim of its own: the pump's balance trim brings the
* loop's lock point onto this threshold (VS = VREF). VG follows VREF through
* RG, so the latch's kick through the reference-side pair does not reach the
* pump's own reference, which VREF also feeds.
RG   VREF  VG    {300k*rscale}                           $ tau near 1.2 ns with CG and the pair's gate
CG   VG    VSS   {4f*cscale}

* ---------------------------------------------------------------- strobe
* One single-fin gate pair on SCK. SCKB is left unloaded, because it drives
* the sampler's dummy and its timing sets the charge the dummy takes back.
* H = NOR(SCK, CENB): with CEN low H stays low, so the input switch stays
* open and the latch stays in reset, and COMP holds its last decision.
NH1P HM    SCK   VDD   VDD  pmos_rvt   l=20n  nfin=1     $ light load on SCK
NH3P H     CENB  HM    VDD  pmos_rvt   l=20n  nfin=2     $ series with NH1P, two fins so H rises as before
NH1N H     SCK   VSS   VSS  nmos_rvt   l=20n  nfin=1
NH3N H     CENB  VSS   VSS  nmos_rvt   l=20n  nfin=1     $ holds H low while idle
NCEP CENB  CEN   VDD   VDD  pmos_rvt   l=20n  nfin=1     $ CEN is static, one fin
NCEN CENB  CEN   VSS   VSS  nmos_rvt   l=20n  nfin=1
NH2P HB    H     VDD   VDD  pmos_rvt   l=20n  nfin=1
NH2N HB    H     VSS   VSS  nmos_rvt   l=20n  nfin=1
* RD hangs on its own inverter. On H it held H 60 mV low for 0.5 ns after
* the edge, and the input switch's gate carried that swing onto VS.
NH4P HBB   HB    VDD   VDD  pmos_rvt   l=20n  nfin=1
NH4N HBB   HB    VSS   VSS  nmos_rvt   l=20n  nfin=1
* SW = NOR(HB, HD), high from H's rise until HD crosses mid-supply
NSP1 GM    HB    VDD   VDD  pmos_rvt   l=20n  nfin=2     $ series pair, two fins each for SW's rise
NSP2 SW    HD    GM    VDD  pmos_rvt   l=20n  nfin=2
NSN1 SW    HB    VSS   VSS  nmos_rvt   l=20n  nfin=1
NSN2 SW    HD    VSS   VSS  nmos_rvt   l=20n  nfin=1
NSIP SWB   SW    VDD   VDD  pmos_rvt   l=20n  nfin=1
NSIN SWB   SW    VSS   VSS  nmos_rvt   l=20n  nfin=1
RD   HBB   HD    {60k*rscale}                            $ PA and PB settle for about 3 tau
CD   HD    VSS   {4f*cscale}                             $ phase before the latch fires
NK1P KB    HD    VDD   VDD  pmos_rvt   l=20n  nfin=1
NK1N KB    HD    VSS   VSS  nmos_rvt   l=20n  nfin=1
NK2P CK    KB    VDD   VDD  pmos_rvt   l=20n  nfin=4     $ tail and precharge gates
NK2N CK    KB    VSS   VSS  nmos_rvt   l=20n  nfin=4

* ---------------------------------------------------------------- latch
* StrongARM. The cross-coupled NMOS's mismatch reaches the input through
* the ratio of its gm to the inputs', and at 16 fins it gave 4 mV sigma.
NLA  XA    PA    LT    VSS  nmos_slvt  l=20n  nfin=48     $ 48 fins for the cross-coupled pair's offset
NLB  XB    PB    LT    VSS  nmos_slvt  l=20n  nfin=48
NLT  LT    CK    VSS   VSS  nmos_rvt   l=20n  nfin=8
NNA  QA    QB    XA    VSS  nmos_rvt   l=20n  nfin=4
NNB  QB    QA    XB    VSS  nmos_rvt   l=20n  nfin=4
NPA  QA    QB    VDD   VDD  pmos_rvt   l=20n  nfin=4
NPB  QB    QA    VDD   VDD  pmos_rvt   l=20n  nfin=4
NRA  QA    CK    VDD   VDD  pmos_rvt   l=20n  nfin=2     $ precharge
NRB  QB    CK    VDD   VDD  pmos_rvt   l=20n  nfin=2
NSA  XA    CK    VDD   VDD  pmos_rvt   l=20n  nfin=1
NSB  XB    CK    VDD   VDD  pmos_rvt   l=20n  nfin=1

* ---------------------------------------------------------------- output latch
* QB falls when PA lies below PB, that is when VS lies above the threshold.
* Inverters sit between the latch and the NOR pair: a NAND pair on QA and
* QB loaded them by its held state and gave 30 mV of hysteresis at PA, PB.
NBAP QAN   QA    VDD   VDD  pmos_rvt   l=20n  nfin=1
NBAN QAN   QA    VSS   VSS  nmos_rvt   l=20n  nfin=1
NBBP QBN   QB    VDD   VDD  pmos_rvt   l=20n  nfin=1
NBBN QBN   QB    VSS   VSS  nmos_rvt   l=20n  nfin=1
* SQ = NOR(QAN, SR), SR = NOR(QBN, SQ); the pair holds through the track phase
NS1P SM    QAN   VDD   VDD  pmos_rvt   l=20n  nfin=2
NS2P SQ    SR    SM    VDD  pmos_rvt   l=20n  nfin=2
NS1N SQ    QAN   VSS   VSS  nmos_rvt   l=20n  nfin=1
NS2N SQ    SR    VSS   VSS  nmos_rvt   l=20n  nfin=1
NR1P RM    QBN   VDD   VDD  pmos_rvt   l=20n  nfin=2
NR2P SR    SQ    RM    VDD  pmos_rvt   l=20n  nfin=2
NR1N SR    QBN   VSS   VSS  nmos_rvt   l=20n  nfin=1
NR2N SR    SQ    VSS   VSS  nmos_rvt   l=20n  nfin=1
NOP  COMP  SR    VDD   VDD  pmos_rvt   l=20n  nfin=2     $ one kit flip-flop input
NON  COMP  SR    VSS   VSS  nmos_rvt   l=20n  nfin=2

* ---------------------------------------------------------------- wire load
CW01 DV    VSS {cwire}
CW41 CI    VSS {cwire}
CW02 DR    VSS {cwire}
CW03 ST    VSS {cwire}
CW04 PA    VSS {cwire}
CW05 PB    VSS {cwire}
CW06 VC    VSS {cwire}
CW07 VG    VSS {cwire}
CW20 H     VSS {cwire}
CW21 HB    VSS {cwire}
CW42 HBB   VSS {cwire}
CW43 SW    VSS {cwire}
CW44 SWB   VSS {cwire}
CW45 GM    VSS {cwire}
CW22 HD    VSS {cwire}
CW08 HM    VSS {cwire}
CW09 CENB  VSS {cwire}
CW23 KB    VSS {cwire}
CW24 CK    VSS {cwire}
CW25 XA    VSS {cwire}
CW26 XB    VSS {cwire}
CW27 LT    VSS {cwire}
CW28 QA    VSS {cwire}
CW29 QB    VSS {cwire}
CW30 SQ    VSS {cwire}
CW31 SR    VSS {cwire}
CW32 SM    VSS {cwire}
CW33 RM    VSS {cwire}
CW34 COMP  VSS {cwire}
CW39 QAN   VSS {cwire}
CW40 QBN   VSS {cwire}

.ends comparator
