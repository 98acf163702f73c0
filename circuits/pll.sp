* ----------------------------------------------------------------------
* pll.sp  luazi-clock top level, blocks wired
* ----------------------------------------------------------------------
* Control inputs are register outputs, static during a lock run.

.subckt pll VDD VSS REF EN BAND3 BAND2 BAND1 BAND0 TRIM3 TRIM2 TRIM1 TRIM0
+ HOLD HSEL1 HSEL0 FUP FDN SSEN NUP NDN OFS7 OFS6 OFS5 OFS4 OFS3 OFS2 OFS1 OFS0
+ CEN CLKOUT PRE REFO COMP

* ---------------------------------------------------------------- reference path
Xbias    VDD VSS EN VBN VBP                                  bias
Xrefbuf  VDD VSS REF SCK SCKB PULSE REFO                     refbuf
Xsampler VDD VSS OSC_S SCK SCKB VS                           sampler
Xcomp    VDD VSS VS VREF SCK SCKB CEN COMP                  comparator

* ---------------------------------------------------------------- pump and filter
Xpump    VDD VSS VBN VBP VS PULSE SSEN TRIM3 TRIM2 TRIM1 TRIM0
+        FUP FDN NUP NDN OFS7 OFS6 OFS5 OFS4 OFS3 OFS2 OFS1 OFS0
+        VCTRL C1TOP VREF                                    pump
Xfilter  VDD VSS VCTRL C1TOP HOLD HSEL1 HSEL0                filter

* ---------------------------------------------------------------- oscillator and outputs
Xring    VDD VSS VCTRL BAND3 BAND2 BAND1 BAND0 EN OSC_S OSC_D OSC_O ring
Xpre     VDD VSS OSC_D PRE                                   prescaler
Xoutbuf  VDD VSS OSC_O CLKOUT                                outbuf

.ends pll
