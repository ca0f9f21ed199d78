* keesar_preamp: resistively loaded PMOS pair in weak inversion

.subckt keesar_preamp INP INN OUTP OUTN VBP VDD VSS

* tail, ten times the bias diode
* Wide and in weak inversion, so at ss, 1.6 V, -20 C it keeps its current with about
* 0.15 V across it. L = 0.5 um keeps the mirror ratio while its VDS differs from the diode's.
XMT TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=200 nf=40 ad=58 as=58 pd=400.58 ps=400.58

* input pair, n-well at the common source
* L = 0.18 um has twice the intrinsic gain of 0.15 um at 0.1 V more VSG, which still fits.
* INP steers the OUTN branch, so OUTP - OUTN follows INP - INN.
XMP OUTN INP TAIL TAIL sky130_fd_pr__pfet_01v8 L=0.18 W=40 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMN OUTP INN TAIL TAIL sky130_fd_pr__pfet_01v8 L=0.18 W=40 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58

* loads, 1.5 bias units each
* The short pair's slope factor is near 2.2 and its gm/gds near 20, so the load drop is
* about 0.75 V at tt (not 0.35 V) to hold the gain at 6 or more at every corner.
XRP OUTP VSS VSS sky130_fd_pr__res_high_po_0p35 l=74
XRN OUTN VSS VSS sky130_fd_pr__res_high_po_0p35 l=74

* estimated wire load
CWT TAIL VSS 5f

.ends keesar_preamp
