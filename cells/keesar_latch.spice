* keesar_latch: PMOS-input StrongARM with a NAND set-reset latch

.subckt keesar_latch INP INN STROBE DEC DECB VDD VSS

* strobe inverter, low while evaluating
XMSN STROBEB STROBE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSP STROBEB STROBE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* tail
XMT TAIL STROBEB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58

* input pair, INP drives the side that loses when INP is higher
XMIP DP INP TAIL VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIN DN INN TAIL VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* regeneration
XMRP XP XN DP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRN XN XP DN VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLP XP XN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLN XN XP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset to VSS
XMR1 XP STROBEB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR2 XN STROBEB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR3 DP STROBEB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR4 DN STROBEB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* separation inverters
* Identical inverters load XP and XN the same whatever the held state, because a set-reset
* gate hung straight on them loads the two sides unequally and gave a few mV of memory.
XMI1 XPB XP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI2 XPB XP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI3 XNB XN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI4 XNB XN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* set-reset latch, holds while XPB and XNB are both high in reset
XMA1 HOLD XNB A1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA2 A1 HOLDB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA3 HOLD XNB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA4 HOLD HOLDB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1 HOLDB XPB B1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2 B1 HOLD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3 HOLDB XPB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB4 HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffers
XMO1 DEC HOLDB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO2 DEC HOLDB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO3 DECB HOLD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO4 DECB HOLD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire load
CW1 STROBEB VSS 2f
CW2 XP VSS 1f
CW3 XN VSS 1f
CW4 DEC VSS 5f
CW5 DECB VSS 5f

.ends keesar_latch
