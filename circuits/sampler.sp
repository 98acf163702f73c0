* ----------------------------------------------------------------------
* sampler.sp  track-and-hold switch of the sub-sampling detector
* ----------------------------------------------------------------------

.subckt sampler VDD VSS OSC_S SCK SCKB VS

* ---------------------------------------------------------------- slope network
* The isolation inverter's own edge is near 85 mV/ps, which leaves the
* detector a linear range of 2 ps. This pole near 7 GHz rounds the edge to
* about 15 mV/ps, so the pump saturates only beyond 13 ps of error.
* An RC edge is steepest where it leaves the rail, and VREF sat well up it,
* where the slope had fallen to 71% of its peak at ss. RUP lifts the edge's
* foot to 0.22 VDD, just under VREF, so the loop locks near the steepest
* point. RIN || RUP keeps the 2.4 kOhm of the first cut, and with it S at VREF.
RIN    OSC_S  SIN   {3.08e3*rscale}
RUP    VDD    SIN   {10.9e3*rscale}
CIN    SIN    VSS   {8e-15*cscale}

* ---------------------------------------------------------------- switch
* slvt keeps 0.12 V of overdrive at VDD/2 at ss, 10 fins for tau under 10 ps
NMSW   SIN    SCK   VS   VSS  nmos_slvt  l=20n  nfin=10

* ---------------------------------------------------------------- dummy
* half size on SCKB takes back the charge the switch injects into VS
NMDM   VS     SCKB  VS   VSS  nmos_slvt  l=20n  nfin=5

* ---------------------------------------------------------------- hold
* 5 fF keeps the load on the slope network small and kT/C near 1 mV
CS     VS     VSS   {5e-15*cscale}

* ---------------------------------------------------------------- wire load
CWIN   SIN    VSS   {cwire}
CWVS   VS     VSS   {cwire}

.ends sampler
