* ----------------------------------------------------------------------
* pump.sp  pulse-gated transconductor with helper currents
* ----------------------------------------------------------------------
.subckt pump VDD VSS VBN VBP VS PULSE SSEN TRIM3 TRIM2 TRIM1 TRIM0 FUP FDN NUP NDN
+ OFS7 OFS6 OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 VCTRL C1TOP VREF

* ---------------------------------------------------------------- reference
* replica of the isolation inverter, input tied to output
NRP  VRR   VRR   VDD   VDD  pmos_rvt   l=20n  nfin=1
NRN  VRR   VRR   VSS   VSS  nmos_rvt   l=20n  nfin=1
RREF VRR   VREF  {50k*rscale}                            $ filters gate kick from the pair
CREF VREF  VSS   {50f*cscale}

* ---------------------------------------------------------------- core
* separate tails, gm_u = 2/(13 (RDEG + 2/gm_pair)); the pair runs in weak
* inversion on the bias current, so 2/gm_pair tracks R as RDEG does.
* Tails of about 2.3 uA keep the pump linear over the detector's slope fit
* and shorten the diodes' settling, so that the charge per pulse follows
* S gm tau over the corners (design notes, section 2.13).
* The tails, the diodes and the slices are sized for matching, because a
* current error e in any of them refers to the input as about e x 0.2 V. The
* tails are twelve fins on VBN with about 50 mV across RTA and RTB, which
* holds their ratio to the bias in weak inversion and cuts their mismatch by
* about 3.5. The diodes and slices have twice the fins of the first cut.
NIA  DA    VREF  SA    VSS  nmos_slvt  l=20n  nfin=6     $ low density for a low Vgs at VS = VREF-0.2
NIB  DB    VS    SB    VSS  nmos_slvt  l=20n  nfin=6
RDEG SA    SB    {124k*rscale}                            $ sets gm_u
NTA  SA    VBN   TA    VSS  nmos_rvt   l=40n  nfin=12    $ tail, about 2.3 uA from VBN
NTB  SB    VBN   TB    VSS  nmos_rvt   l=40n  nfin=12
RTA  TA    VSS   {21k*rscale}
RTB  TB    VSS   {21k*rscale}
NDA  DA    DA    VDD   VDD  pmos_lvt   l=60n  nfin=26    $ diode, 13 units of two fins
NDB  DB    DB    VDD   VDD  pmos_lvt   l=60n  nfin=26
NMB  NG    DB    VDD   VDD  pmos_lvt   l=60n  nfin=26    $ copies the VS-side current down
NDN  NG    NG    VSS   VSS  nmos_lvt   l=60n  nfin=26    $ diode, 13 units of two fins

* ---------------------------------------------------------------- balance trim
* An R-2R ladder on the OFS lines sets GA from 0 to VDD*255/256, and the
* divider holds VM at VDD/2, so code 128 adds nothing. The degenerated pair
* turns GA - VM into a current at DA and DB, where it scales with the slices
* and is gated by PULSE as the signal is. A higher code pulls more from DB and
* lowers the balance VS. The ladder and VM are ratios of one resistor kind and
* g of the trim pair follows gm of the core, so a code holds its mV of input
* over corners in proportion to VDD.
* NCA and NCB return the trim pair's standing current to DA and DB, so that
* the diodes and slices carry about the tail current alone. Left in the
* diodes, it raised the mirrors' share of the offset in proportion.
RL7  OFS7  GA    {2000k*rscale}
RL6  OFS6  LD6   {2000k*rscale}
RL5  OFS5  LD5   {2000k*rscale}
RL4  OFS4  LD4   {2000k*rscale}
RL3  OFS3  LD3   {2000k*rscale}
RL2  OFS2  LD2   {2000k*rscale}
RL1  OFS1  LD1   {2000k*rscale}
RL0  OFS0  LD0   {2000k*rscale}
RS6  GA    LD6   {1000k*rscale}
RS5  LD6   LD5   {1000k*rscale}
RS4  LD5   LD4   {1000k*rscale}
RS3  LD4   LD3   {1000k*rscale}
RS2  LD3   LD2   {1000k*rscale}
RS1  LD2   LD1   {1000k*rscale}
RS0  LD1   LD0   {1000k*rscale}
RLT  LD0   VSS   {2000k*rscale}                           $ terminator
RGA  GA    VM    {420k*rscale}                            $ sets the full scale
RMP  VDD   VM    {100k*rscale}
RMN  VM    VSS   {100k*rscale}
NOA  DB    GA    OSA   VSS  nmos_slvt  l=20n  nfin=24
NOB  DA    VM    OSB   VSS  nmos_slvt  l=20n  nfin=24
ROA  OSA   OT    {30k*rscale}
ROB  OSB   OT    {30k*rscale}
NOT  OT    VBN   VSS   VSS  nmos_rvt   l=40n  nfin=6      $ trim tail, about 4.5 uA
NCA  DA    VBP   CA    VDD  pmos_rvt   l=40n  nfin=16     $ about 2.3 uA back into DA
NCB  DB    VBP   CB    VDD  pmos_rvt   l=40n  nfin=16
RCA  VDD   CA    {22k*rscale}
RCB  VDD   CB    {22k*rscale}

* ---------------------------------------------------------------- output slices
* gm = gm_core*(8+TRIM)/13, binary slices by fin count, two fins a unit
NPS  PSUM  DA    VDD   VDD  pmos_lvt   l=60n  nfin=16
NP0  PE0   DA    VDD   VDD  pmos_lvt   l=60n  nfin=2
NP1  PE1   DA    VDD   VDD  pmos_lvt   l=60n  nfin=4
NP2  PE2   DA    VDD   VDD  pmos_lvt   l=60n  nfin=8
NP3  PE3   DA    VDD   VDD  pmos_lvt   l=60n  nfin=16
NQ0  PE0   TB0   PSUM  VDD  pmos_lvt   l=20n  nfin=1
NQ1  PE1   TB1   PSUM  VDD  pmos_lvt   l=20n  nfin=1
NQ2  PE2   TB2   PSUM  VDD  pmos_lvt   l=20n  nfin=1
NQ3  PE3   TB3   PSUM  VDD  pmos_lvt   l=20n  nfin=1
NNS  NSUM  NG    VSS   VSS  nmos_lvt   l=60n  nfin=16
NN0  NE0   NG    VSS   VSS  nmos_lvt   l=60n  nfin=2
NN1  NE1   NG    VSS   VSS  nmos_lvt   l=60n  nfin=4
NN2  NE2   NG    VSS   VSS  nmos_lvt   l=60n  nfin=8
NN3  NE3   NG    VSS   VSS  nmos_lvt   l=60n  nfin=16
NM0  NE0   TRIM0 NSUM  VSS  nmos_lvt   l=20n  nfin=1
NM1  NE1   TRIM1 NSUM  VSS  nmos_lvt   l=20n  nfin=1
NM2  NE2   TRIM2 NSUM  VSS  nmos_lvt   l=20n  nfin=1
NM3  NE3   TRIM3 NSUM  VSS  nmos_lvt   l=20n  nfin=1

* ---------------------------------------------------------------- trim inverters
NV0P TB0   TRIM0 VDD   VDD  pmos_rvt   l=20n  nfin=1
NV0N TB0   TRIM0 VSS   VSS  nmos_rvt   l=20n  nfin=1
NV1P TB1   TRIM1 VDD   VDD  pmos_rvt   l=20n  nfin=1
NV1N TB1   TRIM1 VSS   VSS  nmos_rvt   l=20n  nfin=1
NV2P TB2   TRIM2 VDD   VDD  pmos_rvt   l=20n  nfin=1
NV2N TB2   TRIM2 VSS   VSS  nmos_rvt   l=20n  nfin=1
NV3P TB3   TRIM3 VDD   VDD  pmos_rvt   l=20n  nfin=1
NV3N TB3   TRIM3 VSS   VSS  nmos_rvt   l=20n  nfin=1

* ---------------------------------------------------------------- keepers
* An off slice's drain is tied to its own rail, so that no node of the pump
* floats in a DC operating point.
NK0P PE0   TRIM0 VDD   VDD  pmos_rvt   l=20n  nfin=1
NK1P PE1   TRIM1 VDD   VDD  pmos_rvt   l=20n  nfin=1
NK2P PE2   TRIM2 VDD   VDD  pmos_rvt   l=20n  nfin=1
NK3P PE3   TRIM3 VDD   VDD  pmos_rvt   l=20n  nfin=1
NK0N NE0   TB0   VSS   VSS  nmos_rvt   l=20n  nfin=1
NK1N NE1   TB1   VSS   VSS  nmos_rvt   l=20n  nfin=1
NK2N NE2   TB2   VSS   VSS  nmos_rvt   l=20n  nfin=1
NK3N NE3   TB3   VSS   VSS  nmos_rvt   l=20n  nfin=1

* ---------------------------------------------------------------- steering
* switched cascodes, the dump side keeps PSUM and NSUM at their on-state level
* so the off cascode sees a reverse gate bias and leaks little into VCTRL.
* They are wide so that their Vgs grows little from code 0 to 15, which
* keeps the slices' drains at least 4 Vt from the rail at 0.665 V and 100 C.
NCP  VCTRL CGP   PSUM  VDD  pmos_lvt   l=20n  nfin=12
NCN  VCTRL CGN   NSUM  VSS  nmos_lvt   l=20n  nfin=12
NXP  VSS   CDP   PSUM  VDD  pmos_lvt   l=20n  nfin=12    $ dump
NXN  VDD   CDN   NSUM  VSS  nmos_lvt   l=20n  nfin=12    $ dump

* ---------------------------------------------------------------- gate drivers
NGP1 CGP   ONB   VBP   VDD  pmos_rvt   l=20n  nfin=1
NGP2 CGP   ON    VDD   VDD  pmos_rvt   l=20n  nfin=1
NGN1 CGN   ON    VBN   VSS  nmos_rvt   l=20n  nfin=1
NGN2 CGN   ONB   VSS   VSS  nmos_rvt   l=20n  nfin=1
NDP1 CDP   ON    VBP   VDD  pmos_rvt   l=20n  nfin=1
NDP2 CDP   ONB   VDD   VDD  pmos_rvt   l=20n  nfin=1
NDN1 CDN   ONB   VBN   VSS  nmos_rvt   l=20n  nfin=1
NDN2 CDN   ON    VSS   VSS  nmos_rvt   l=20n  nfin=1

* ---------------------------------------------------------------- gating
NA1  ONB   PULSE VDD   VDD  pmos_rvt   l=20n  nfin=1
NA2  ONB   SSEN  VDD   VDD  pmos_rvt   l=20n  nfin=1
NA3  ONB   PULSE NA    VSS  nmos_rvt   l=20n  nfin=2
NA4  NA    SSEN  VSS   VSS  nmos_rvt   l=20n  nfin=2
NO1  ON    ONB   VDD   VDD  pmos_rvt   l=20n  nfin=2
NO2  ON    ONB   VSS   VSS  nmos_rvt   l=20n  nfin=2

* ---------------------------------------------------------------- helper currents
NUS  UD    VBP   VDD   VDD  pmos_rvt   l=40n  nfin=72    $ 6x the bias branch, 60 uA
NUW  C1TOP FUPB  UD    VDD  pmos_lvt   l=20n  nfin=6
NDS  DD    VBN   VSS   VSS  nmos_rvt   l=40n  nfin=72    $ 6x the bias branch, 60 uA
NDW  C1TOP FDN   DD    VSS  nmos_lvt   l=20n  nfin=6
NFP  FUPB  FUP   VDD   VDD  pmos_rvt   l=20n  nfin=1
NFN  FUPB  FUP   VSS   VSS  nmos_rvt   l=20n  nfin=1
NEP  FDNB  FDN   VDD   VDD  pmos_rvt   l=20n  nfin=1
NEN  FDNB  FDN   VSS   VSS  nmos_rvt   l=20n  nfin=1
NUK  UD    FUP   VDD   VDD  pmos_rvt   l=20n  nfin=1     $ keeps the idle source's drain at its rail
NDK  DD    FDNB  VSS   VSS  nmos_rvt   l=20n  nfin=1

* ---------------------------------------------------------------- nudge
* About 2 uA into VCTRL itself, not C1, for one PULSE, so the step goes
* through R as the proportional path's own correction. Each source's gate is
* switched between its bias and its rail, as the output slices' cascodes
* are, so no node floats when idle. Series switches with keepers left the
* operating point failing at ff or singular at tt.
* The sources are slvt on the rvt bias on purpose. The bias current is PTAT
* and rises at hot ss as much as 1/R lowers it, so an rvt copy gave 2.5 uA at
* ss and 2.8 uA at ff. The lower Vt gains more at 0 C than at 100 C and
* widens that ratio from 1.1 to about 1.8, as the loop's phase step per
* unit of charge needs (design notes, section 3.8). NWS is 96n because 100n
* and 120n left the pump's DC deck singular at tt on its thermal node.
NWS  VCTRL CGU   VDD   VDD  pmos_slvt  l=96n  nfin=1     $ one fin, L sets 1.4 to 1.8 uA at ss for a step under 4.3 ps
NZS  VCTRL CGD   VSS   VSS  nmos_slvt  l=180n nfin=1     $ longer than NWS to match it, 1.5 to 1.8 uA at ss
NWP1 CGU   WUG   VBP   VDD  pmos_rvt   l=20n  nfin=1
NWP2 CGU   WUN   VDD   VDD  pmos_rvt   l=20n  nfin=1
NZN1 CGD   WDG   VBN   VSS  nmos_rvt   l=20n  nfin=1
NZN2 CGD   WDN   VSS   VSS  nmos_rvt   l=20n  nfin=1
* WUG = NAND(PULSE, NUP), WUN its inverse; WDN = NAND(PULSE, NDN), WDG its inverse
NG1P WUG   PULSE VDD   VDD  pmos_rvt   l=20n  nfin=1
NG2P WUG   NUP   VDD   VDD  pmos_rvt   l=20n  nfin=1
NG1N WUG   PULSE WUM   VSS  nmos_rvt   l=20n  nfin=1
NG2N WUM   NUP   VSS   VSS  nmos_rvt   l=20n  nfin=1
NG6P WUN   WUG   VDD   VDD  pmos_rvt   l=20n  nfin=1
NG6N WUN   WUG   VSS   VSS  nmos_rvt   l=20n  nfin=1
NG3P WDN   PULSE VDD   VDD  pmos_rvt   l=20n  nfin=1
NG4P WDN   NDN   VDD   VDD  pmos_rvt   l=20n  nfin=1
NG3N WDN   PULSE WDM   VSS  nmos_rvt   l=20n  nfin=1
NG4N WDM   NDN   VSS   VSS  nmos_rvt   l=20n  nfin=1
NG5P WDG   WDN   VDD   VDD  pmos_rvt   l=20n  nfin=1
NG5N WDG   WDN   VSS   VSS  nmos_rvt   l=20n  nfin=1

* ---------------------------------------------------------------- wiring
CW01 VRR   VSS {cwire}
CW02 VREF  VSS {cwire}
CW03 DA    VSS {cwire}
CW04 DB    VSS {cwire}
CW05 SA    VSS {cwire}
CW06 SB    VSS {cwire}
CW07 NG    VSS {cwire}
CW08 PSUM  VSS {cwire}
CW09 NSUM  VSS {cwire}
CW10 PE0   VSS {cwire}
CW11 PE1   VSS {cwire}
CW12 PE2   VSS {cwire}
CW13 PE3   VSS {cwire}
CW14 NE0   VSS {cwire}
CW15 NE1   VSS {cwire}
CW16 NE2   VSS {cwire}
CW17 NE3   VSS {cwire}
CW18 TB0   VSS {cwire}
CW19 TB1   VSS {cwire}
CW20 TB2   VSS {cwire}
CW21 TB3   VSS {cwire}
CW22 CGP   VSS {cwire}
CW23 CGN   VSS {cwire}
CW24 CDP   VSS {cwire}
CW25 CDN   VSS {cwire}
CW26 ONB   VSS {cwire}
CW27 ON    VSS {cwire}
CW28 NA    VSS {cwire}
CW29 UD    VSS {cwire}
CW30 DD    VSS {cwire}
CW31 FUPB  VSS {cwire}
CW34 FDNB  VSS {cwire}
CW32 VCTRL VSS {cwire}
CW33 C1TOP VSS {cwire}
CW35 CGU   VSS {cwire}
CW36 CGD   VSS {cwire}
CW37 WUG   VSS {cwire}
CW38 WUM   VSS {cwire}
CW39 WDN   VSS {cwire}
CW40 WDM   VSS {cwire}
CW41 WDG   VSS {cwire}
CW42 WUN   VSS {cwire}
CW43 GA    VSS {cwire}
CW44 LD6   VSS {cwire}
CW45 LD5   VSS {cwire}
CW46 LD4   VSS {cwire}
CW47 LD3   VSS {cwire}
CW48 LD2   VSS {cwire}
CW49 LD1   VSS {cwire}
CW50 LD0   VSS {cwire}
CW51 VM    VSS {cwire}
CW52 OSA   VSS {cwire}
CW53 OSB   VSS {cwire}
CW54 OT    VSS {cwire}
CW55 TA    VSS {cwire}
CW56 TB    VSS {cwire}
CW57 CA    VSS {cwire}
CW58 CB    VSS {cwire}
.ends pump
