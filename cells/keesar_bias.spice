* keesar_bias: preamp tail reference, (VDD - VSG) / R through the load resistor type

.subckt keesar_bias VBP EN VDD VSS

* reference diode, a tenth of the preamp tail
XMD VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* eight load units in series
* The preamp loads are the same resistor, so the load drop I R tracks the poly sheet
* resistance and only VDD - VSG moves the preamp gain over corners.
XR1 VBP R1 VSS sky130_fd_pr__res_high_po_0p35 l=50
XR2 R1 R2 VSS sky130_fd_pr__res_high_po_0p35 l=50
XR3 R2 R3 VSS sky130_fd_pr__res_high_po_0p35 l=50
XR4 R3 R4 VSS sky130_fd_pr__res_high_po_0p35 l=50
XR5 R4 R5 VSS sky130_fd_pr__res_high_po_0p35 l=50
XR6 R5 R6 VSS sky130_fd_pr__res_high_po_0p35 l=50
XR7 R6 R7 VSS sky130_fd_pr__res_high_po_0p35 l=50
XR8 R7 FOOT VSS sky130_fd_pr__res_high_po_0p35 l=50

* enable, VBP to VDD when low
XMEN FOOT EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOFF VBP EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire load
CW1 R4 VSS 2f

.ends keesar_bias
