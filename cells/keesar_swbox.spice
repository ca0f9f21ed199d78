* Bottom-plate switch box: one plate to VREF, VCM or VSS, sized by k
.subckt keesar_swbox B UP DN VREF VCM VDD VSS k=1

* local drivers, about an eighth of the switch they drive
XMupn upb UP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={max(0.42,0.125*k)} ad={0.29*max(0.42,0.125*k)} as={0.29*max(0.42,0.125*k)} pd={2*(max(0.42,0.125*k))+0.58} ps={2*(max(0.42,0.125*k))+0.58}
XMupp upb UP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={max(0.84,0.25*k)} ad={0.29*max(0.84,0.25*k)} as={0.29*max(0.84,0.25*k)} pd={2*(max(0.84,0.25*k))+0.58} ps={2*(max(0.84,0.25*k))+0.58}
XMdnn dnb DN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={max(0.42,0.125*k)} ad={0.29*max(0.42,0.125*k)} as={0.29*max(0.42,0.125*k)} pd={2*(max(0.42,0.125*k))+0.58} ps={2*(max(0.42,0.125*k))+0.58}
XMdnp dnb DN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={max(0.84,0.25*k)} ad={0.29*max(0.84,0.25*k)} as={0.29*max(0.84,0.25*k)} pd={2*(max(0.84,0.25*k))+0.58} ps={2*(max(0.84,0.25*k))+0.58}

* VREF select: UP and not DN
XMrefna refon upb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={max(0.42,0.125*k)} ad={0.29*max(0.42,0.125*k)} as={0.29*max(0.42,0.125*k)} pd={2*(max(0.42,0.125*k))+0.58} ps={2*(max(0.42,0.125*k))+0.58}
XMrefnb refon DN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={max(0.42,0.125*k)} ad={0.29*max(0.42,0.125*k)} as={0.29*max(0.42,0.125*k)} pd={2*(max(0.42,0.125*k))+0.58} ps={2*(max(0.42,0.125*k))+0.58}
XMrefpa refmid upb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={max(1.68,0.5*k)} ad={0.29*max(1.68,0.5*k)} as={0.29*max(1.68,0.5*k)} pd={2*(max(1.68,0.5*k))+0.58} ps={2*(max(1.68,0.5*k))+0.58}
XMrefpb refon DN refmid VDD sky130_fd_pr__pfet_01v8 L=0.15 W={max(1.68,0.5*k)} ad={0.29*max(1.68,0.5*k)} as={0.29*max(1.68,0.5*k)} pd={2*(max(1.68,0.5*k))+0.58} ps={2*(max(1.68,0.5*k))+0.58}
XMrefin refonb refon VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={max(0.42,0.125*k)} ad={0.29*max(0.42,0.125*k)} as={0.29*max(0.42,0.125*k)} pd={2*(max(0.42,0.125*k))+0.58} ps={2*(max(0.42,0.125*k))+0.58}
XMrefip refonb refon VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={max(0.84,0.25*k)} ad={0.29*max(0.84,0.25*k)} as={0.29*max(0.84,0.25*k)} pd={2*(max(0.84,0.25*k))+0.58} ps={2*(max(0.84,0.25*k))+0.58}

* VSS select: DN and not UP
XMgndna gndon dnb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={max(0.42,0.125*k)} ad={0.29*max(0.42,0.125*k)} as={0.29*max(0.42,0.125*k)} pd={2*(max(0.42,0.125*k))+0.58} ps={2*(max(0.42,0.125*k))+0.58}
XMgndnb gndon UP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={max(0.42,0.125*k)} ad={0.29*max(0.42,0.125*k)} as={0.29*max(0.42,0.125*k)} pd={2*(max(0.42,0.125*k))+0.58} ps={2*(max(0.42,0.125*k))+0.58}
XMgndpa gndmid dnb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={max(1.68,0.5*k)} ad={0.29*max(1.68,0.5*k)} as={0.29*max(1.68,0.5*k)} pd={2*(max(1.68,0.5*k))+0.58} ps={2*(max(1.68,0.5*k))+0.58}
XMgndpb gndon UP gndmid VDD sky130_fd_pr__pfet_01v8 L=0.15 W={max(1.68,0.5*k)} ad={0.29*max(1.68,0.5*k)} as={0.29*max(1.68,0.5*k)} pd={2*(max(1.68,0.5*k))+0.58} ps={2*(max(1.68,0.5*k))+0.58}

* VCM select: neither UP nor DN
XMcmna cmon UP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={max(0.42,0.125*k)} ad={0.29*max(0.42,0.125*k)} as={0.29*max(0.42,0.125*k)} pd={2*(max(0.42,0.125*k))+0.58} ps={2*(max(0.42,0.125*k))+0.58}
XMcmnb cmon DN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={max(0.42,0.125*k)} ad={0.29*max(0.42,0.125*k)} as={0.29*max(0.42,0.125*k)} pd={2*(max(0.42,0.125*k))+0.58} ps={2*(max(0.42,0.125*k))+0.58}
XMcmpa cmmid UP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={max(1.68,0.5*k)} ad={0.29*max(1.68,0.5*k)} as={0.29*max(1.68,0.5*k)} pd={2*(max(1.68,0.5*k))+0.58} ps={2*(max(1.68,0.5*k))+0.58}
XMcmpb cmon DN cmmid VDD sky130_fd_pr__pfet_01v8 L=0.15 W={max(1.68,0.5*k)} ad={0.29*max(1.68,0.5*k)} as={0.29*max(1.68,0.5*k)} pd={2*(max(1.68,0.5*k))+0.58} ps={2*(max(1.68,0.5*k))+0.58}
XMcmin cmonb cmon VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={max(0.42,0.125*k)} ad={0.29*max(0.42,0.125*k)} as={0.29*max(0.42,0.125*k)} pd={2*(max(0.42,0.125*k))+0.58} ps={2*(max(0.42,0.125*k))+0.58}
XMcmip cmonb cmon VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={max(0.84,0.25*k)} ad={0.29*max(0.84,0.25*k)} as={0.29*max(0.84,0.25*k)} pd={2*(max(0.84,0.25*k))+0.58} ps={2*(max(0.84,0.25*k))+0.58}

* switches, per unit of k: VREF pfet 2 um and nfet 1 um, VCM 2 um each, VSS nfet 1.5 um
* At ss, -20 C and 1.6 V the VCM gate has about 0.25 V of nfet overdrive and its pfet is off,
* so the VCM nfet carries the final settling. The VREF nfet only helps the start of the rise
* and the fast corner.

* VREF gate
XMrefp B refonb VREF VDD sky130_fd_pr__pfet_01v8 L=0.15 W={2*k} ad={0.29*2*k} as={0.29*2*k} pd={2*(2*k)+0.58} ps={2*(2*k)+0.58}
XMrefn B refon VREF VSS sky130_fd_pr__nfet_01v8 L=0.15 W={k} ad={0.29*k} as={0.29*k} pd={2*(k)+0.58} ps={2*(k)+0.58}

* VCM gate
XMcmn B cmon VCM VSS sky130_fd_pr__nfet_01v8 L=0.15 W={2*k} ad={0.29*2*k} as={0.29*2*k} pd={2*(2*k)+0.58} ps={2*(2*k)+0.58}
XMcmp B cmonb VCM VDD sky130_fd_pr__pfet_01v8 L=0.15 W={2*k} ad={0.29*2*k} as={0.29*2*k} pd={2*(2*k)+0.58} ps={2*(2*k)+0.58}

* VSS gate
* The pfet is off for the last half of the fall, so the nfet sets the settling and the pfet,
* kept to half its width, only completes the transmission gate.
XMgndin gndonb gndon VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={max(0.42,0.125*k)} ad={0.29*max(0.42,0.125*k)} as={0.29*max(0.42,0.125*k)} pd={2*(max(0.42,0.125*k))+0.58} ps={2*(max(0.42,0.125*k))+0.58}
XMgndip gndonb gndon VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W={max(0.84,0.25*k)} ad={0.29*max(0.84,0.25*k)} as={0.29*max(0.84,0.25*k)} pd={2*(max(0.84,0.25*k))+0.58} ps={2*(max(0.84,0.25*k))+0.58}
XMgndp B gndonb VSS VDD sky130_fd_pr__pfet_01v8 L=0.15 W={0.75*k} ad={0.29*0.75*k} as={0.29*0.75*k} pd={2*(0.75*k)+0.58} ps={2*(0.75*k)+0.58}
XMgnd B gndon VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W={1.5*k} ad={0.29*1.5*k} as={0.29*1.5*k} pd={2*(1.5*k)+0.58} ps={2*(1.5*k)+0.58}

.ends keesar_swbox
