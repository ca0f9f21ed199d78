* Bottom-plate sampler of one array, with the top-plate and coupling-node resets
.subckt keesar_sampler VIN B8 B7 B6 B5 B4 B3 B2 B1 B0 TOP X SAMP SAMPE VCM VDD VSS

* track gates, 0.75 um nfet and 1.75 um pfet per unit cap
* Near 0.88 V at ss, -20 C and 1.6 V both devices sit at threshold. At these widths C8's
* gate measures under 4 kOhm there, so every bit tracks with tau under 10 ns.
* The narrow gates of C4 to C0 are drawn wider than their share, because their threshold
* rises at small width.
* The pfet n-well stays at VDD. A well on the input side would be forward biased by the
* plate, because the plate goes to VREF while VIN may sit near 0 V.
XMn8 B8 sampi VIN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=96 ad=27.84 as=27.84 pd=192.58 ps=192.58
XMp8 B8 sampb VIN VDD sky130_fd_pr__pfet_01v8 L=0.15 W=224 ad=64.96 as=64.96 pd=448.58 ps=448.58
XMn7 B7 sampi VIN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=48 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMp7 B7 sampb VIN VDD sky130_fd_pr__pfet_01v8 L=0.15 W=112 ad=32.48 as=32.48 pd=224.58 ps=224.58
XMn6 B6 sampi VIN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=24 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMp6 B6 sampb VIN VDD sky130_fd_pr__pfet_01v8 L=0.15 W=56 ad=16.24 as=16.24 pd=112.58 ps=112.58
XMn5 B5 sampi VIN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMp5 B5 sampb VIN VDD sky130_fd_pr__pfet_01v8 L=0.15 W=28 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMn4 B4 sampi VIN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMp4 B4 sampb VIN VDD sky130_fd_pr__pfet_01v8 L=0.15 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMn3 B3 sampi VIN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp3 B3 sampb VIN VDD sky130_fd_pr__pfet_01v8 L=0.15 W=9 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMn2 B2 sampi VIN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp2 B2 sampb VIN VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMn1 B1 sampi VIN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1 B1 sampb VIN VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.25 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
XMn0 B0 sampi VIN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp0 B0 sampb VIN VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.25 ad=0.6525 as=0.6525 pd=5.08 ps=5.08

* track drivers
* The gates above load SAMP with about 1 pF, so SAMP is buffered twice here. The pfet
* gates turn one stage after the nfet gates, which is harmless because the sample is taken
* on the top plate when SAMPE falls.
XMsa0n samp0 SAMP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsa0p samp0 SAMP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsa1n sampi samp0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMsa1p sampi samp0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMsa2n sampb sampi VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMsa2p sampb sampi VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=24 ad=6.96 as=6.96 pd=48.58 ps=48.58

* top-plate reset
* Only this switch injects charge onto the top plate, and it does so equally on both sides.
XMtopn TOP sampei VCM VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtopp TOP sampeb VCM VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* coupling node reset
* Kept at minimum width because its junctions add to the coupling node and shrink the trim step.
XMxn X sampei VCM VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMxp X sampeb VCM VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset drivers
XMse0n sampeb SAMPE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMse0p sampeb SAMPE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMse1n sampei sampeb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMse1p sampei sampeb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
Cw_vin VIN VSS 20f
Cw_sampi sampi VSS 20f
Cw_sampb sampb VSS 20f
Cw_sampei sampei VSS 5f
Cw_sampeb sampeb VSS 5f

.ends keesar_sampler
