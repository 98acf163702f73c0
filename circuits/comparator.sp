* ----------------------------------------------------------------------
* comparator.sp  clocked comparator on the held sample
* ----------------------------------------------------------------------

.subckt comparator VDD VSS VS VREF SCK SCKB OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 COMP

* ---------------------------------------------------------------- input switch
* The pair's 0.7 fF on VS cut S by 16% at ff while the sampler tracked, so
* CI meets VS only in the hold phase. The switch closes one inverter after
* SCK falls, once the sample is held, and the gate opposite cancels most of
* the channel charge it draws from VS.
NQN  CI    H     VS    VSS  nmos_slvt  l=20n  nfin=2
NQP  CI    HB    VS    VDD  pmos_slvt  l=20n  nfin=2

* ---------------------------------------------------------------- preamp
* A symmetric pair. A 1:3 ratioed pair with 1:3 loads was tried: the
* latch's kick recovered three times faster on the low-ohm side and read as
* 15 mV of offset.
NIV  DV    CI    ST    VSS  nmos_slvt  l=20n  nfin=40    $ 1.9 mV sigma a side
NIR  DR    VG    ST    VSS  nmos_slvt  l=20n  nfin=40
RT   ST    VSS   {28k*rscale}                            $ tail, about 8 uA, no bias port
* CI floats through the track phase and followed ST through the pair's
* gate, rising 12 mV as the latch reset and the trim pulse moved it, and VS
* took 1.4 mV of that back when the switch closed. CS holds ST still.
CS   ST    VSS   {20f*cscale}
NCV  PA    VC    DV    VSS  nmos_slvt  l=20n  nfin=12    $ cascode keeps the latch's kick off VS
NCR  PB    VC    DR    VSS  nmos_slvt  l=20n  nfin=12
RLV  VDD   PA    {30k*rscale}                            $ 0.12 V drop, gain near 4
RLR  VDD   PB    {30k*rscale}
* The latch's common-mode kick reached VS through the cascodes as 3 mV and
* came back to the pair as 5 mV of offset, so PA and PB carry 3 fF each and
* the latch fires later, once they have settled from the track phase.
CA   PA    VSS   {3f*cscale}
CB   PB    VSS   {3f*cscale}

* ---------------------------------------------------------------- cascode bias
RCA  VDD   VC    {100k*rscale}                           $ VC near 0.7 VDD, 2 uA
RCB  VC    VSS   {233k*rscale}
CC   VC    VSS   {20f*cscale}                            $ holds VC through the latch's kick

* ---------------------------------------------------------------- offset trim
* VG follows VREF through RG at DC. Each trim capacitor's bottom plate is
* driven by TP, high for the first 0.8 ns of the track phase, or by its
* inverse TN, so VG sits below or above VREF in the hold phase by a share of
* the plate swing. A set bit puts its capacitor on TN and raises the
* threshold, and CF on TP leaves code 32 with no net step.
* No plate moves in the hold phase: plates that switched as SCK fell left
* VG settling when the latch fired. With RG at 1 MOhm a start or a new code
* took 50 ns to settle, so RG is smaller, VG decays between TP's fall and
* the latch, and the step follows RG and CG against TP's width.
RG   VREF  VG    {300k*rscale}                           $ tau near 2 ns, a start or a new code settles in 4 cycles
CG   VG    VSS   {4f*cscale}
CT5  VG    B5    {1280e-18*cscale}
CT4  VG    B4    {640e-18*cscale}
CT3  VG    B3    {320e-18*cscale}
CT2  VG    B2    {160e-18*cscale}
CT1  VG    B1    {80e-18*cscale}
CT0  VG    B0    {40e-18*cscale}                         $ unit, 1.1 to 1.9 mV a code over the corners
CF   VG    TP    {40e-18*cscale}

* bit k picks TN (set) or TP (clear) for its plate
NX5N B5    OFS5  TN    VSS  nmos_rvt   l=20n  nfin=1
NX5P B5    O5B   TN    VDD  pmos_rvt   l=20n  nfin=1
NY5N B5    O5B   TP    VSS  nmos_rvt   l=20n  nfin=1
NY5P B5    OFS5  TP    VDD  pmos_rvt   l=20n  nfin=1
NX4N B4    OFS4  TN    VSS  nmos_rvt   l=20n  nfin=1
NX4P B4    O4B   TN    VDD  pmos_rvt   l=20n  nfin=1
NY4N B4    O4B   TP    VSS  nmos_rvt   l=20n  nfin=1
NY4P B4    OFS4  TP    VDD  pmos_rvt   l=20n  nfin=1
NX3N B3    OFS3  TN    VSS  nmos_rvt   l=20n  nfin=1
NX3P B3    O3B   TN    VDD  pmos_rvt   l=20n  nfin=1
NY3N B3    O3B   TP    VSS  nmos_rvt   l=20n  nfin=1
NY3P B3    OFS3  TP    VDD  pmos_rvt   l=20n  nfin=1
NX2N B2    OFS2  TN    VSS  nmos_rvt   l=20n  nfin=1
NX2P B2    O2B   TN    VDD  pmos_rvt   l=20n  nfin=1
NY2N B2    O2B   TP    VSS  nmos_rvt   l=20n  nfin=1
NY2P B2    OFS2  TP    VDD  pmos_rvt   l=20n  nfin=1
NX1N B1    OFS1  TN    VSS  nmos_rvt   l=20n  nfin=1
NX1P B1    O1B   TN    VDD  pmos_rvt   l=20n  nfin=1
NY1N B1    O1B   TP    VSS  nmos_rvt   l=20n  nfin=1
NY1P B1    OFS1  TP    VDD  pmos_rvt   l=20n  nfin=1
NX0N B0    OFS0  TN    VSS  nmos_rvt   l=20n  nfin=1
NX0P B0    O0B   TN    VDD  pmos_rvt   l=20n  nfin=1
NY0N B0    O0B   TP    VSS  nmos_rvt   l=20n  nfin=1
NY0P B0    OFS0  TP    VDD  pmos_rvt   l=20n  nfin=1

* ---------------------------------------------------------------- trim pulse
* TP = NOR(H, TD), TD being HB delayed by RE and CE
RE   HB    TD    {300k*rscale}                           $ TP lasts about 0.8 ns
CE   TD    VSS   {4f*cscale}
NT1P TM    H     VDD   VDD  pmos_rvt   l=20n  nfin=2
NT2P TP    TD    TM    VDD  pmos_rvt   l=20n  nfin=2
NT1N TP    H     VSS   VSS  nmos_rvt   l=20n  nfin=1
NT2N TP    TD    VSS   VSS  nmos_rvt   l=20n  nfin=1
NT3P TN    TP    VDD   VDD  pmos_rvt   l=20n  nfin=2     $ drives half the plates
NT3N TN    TP    VSS   VSS  nmos_rvt   l=20n  nfin=2

* ---------------------------------------------------------------- trim inverters
NI5P O5B   OFS5  VDD   VDD  pmos_rvt   l=20n  nfin=1
NI5N O5B   OFS5  VSS   VSS  nmos_rvt   l=20n  nfin=1
NI4P O4B   OFS4  VDD   VDD  pmos_rvt   l=20n  nfin=1
NI4N O4B   OFS4  VSS   VSS  nmos_rvt   l=20n  nfin=1
NI3P O3B   OFS3  VDD   VDD  pmos_rvt   l=20n  nfin=1
NI3N O3B   OFS3  VSS   VSS  nmos_rvt   l=20n  nfin=1
NI2P O2B   OFS2  VDD   VDD  pmos_rvt   l=20n  nfin=1
NI2N O2B   OFS2  VSS   VSS  nmos_rvt   l=20n  nfin=1
NI1P O1B   OFS1  VDD   VDD  pmos_rvt   l=20n  nfin=1
NI1N O1B   OFS1  VSS   VSS  nmos_rvt   l=20n  nfin=1
NI0P O0B   OFS0  VDD   VDD  pmos_rvt   l=20n  nfin=1
NI0N O0B   OFS0  VSS   VSS  nmos_rvt   l=20n  nfin=1

* ---------------------------------------------------------------- strobe
* One single-fin gate on SCK. SCKB is left unloaded, because it drives the
* sampler's dummy and its timing sets the charge the dummy takes back.
* H also closes the input switch.
NH1P H     SCK   VDD   VDD  pmos_rvt   l=20n  nfin=1     $ light load on SCK
NH1N H     SCK   VSS   VSS  nmos_rvt   l=20n  nfin=1
NH2P HB    H     VDD   VDD  pmos_rvt   l=20n  nfin=1
NH2N HB    H     VSS   VSS  nmos_rvt   l=20n  nfin=1
RD   H     HD    {60k*rscale}                            $ PA and PB settle for about 3 tau
CD   HD    VSS   {4f*cscale}                             $ phase before the latch fires
NK1P KB    HD    VDD   VDD  pmos_rvt   l=20n  nfin=1
NK1N KB    HD    VSS   VSS  nmos_rvt   l=20n  nfin=1
NK2P CK    KB    VDD   VDD  pmos_rvt   l=20n  nfin=4     $ tail and precharge gates
NK2N CK    KB    VSS   VSS  nmos_rvt   l=20n  nfin=4

* ---------------------------------------------------------------- latch
* StrongARM; 16-fin inputs, so their mismatch over the preamp gain stays
* near 1 mV
NLA  XA    PA    LT    VSS  nmos_slvt  l=20n  nfin=16
NLB  XB    PB    LT    VSS  nmos_slvt  l=20n  nfin=16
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
CW08 B5    VSS {cwire}
CW09 B4    VSS {cwire}
CW10 B3    VSS {cwire}
CW11 B2    VSS {cwire}
CW12 B1    VSS {cwire}
CW13 B0    VSS {cwire}
CW14 O5B   VSS {cwire}
CW15 O4B   VSS {cwire}
CW16 O3B   VSS {cwire}
CW17 O2B   VSS {cwire}
CW18 O1B   VSS {cwire}
CW19 O0B   VSS {cwire}
CW20 H     VSS {cwire}
CW21 HB    VSS {cwire}
CW22 HD    VSS {cwire}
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
CW35 TD    VSS {cwire}
CW36 TM    VSS {cwire}
CW37 TP    VSS {cwire}
CW38 TN    VSS {cwire}

.ends comparator
