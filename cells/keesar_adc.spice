* KEESAR macro: analog core under the SAR logic
.subckt keesar_adc VDD VSS VREF VCM VINP VINN CLK RST_N EN TRIMP3 TRIMP2 TRIMP1 TRIMP0 TRIMN3 TRIMN2 TRIMN1 TRIMN0 SIGN MAG8 MAG7 MAG6 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0 DONE
Xlogic CLK RST_N EN TRIMP3 TRIMP2 TRIMP1 TRIMP0 TRIMN3 TRIMN2 TRIMN1 TRIMN0 DEC SAMP SAMPE STROBE UPP8 UPP7 UPP6 UPP5 UPP4 UPP3 UPP2 UPP1 UPP0 DNP8 DNP7 DNP6 DNP5 DNP4 DNP3 DNP2 DNP1 DNP0 UPN8 UPN7 UPN6 UPN5 UPN4 UPN3 UPN2 UPN1 UPN0 DNN8 DNN7 DNN6 DNN5 DNN4 DNN3 DNN2 DNN1 DNN0 TUPP3 TUPP2 TUPP1 TUPP0 TDNP3 TDNP2 TDNP1 TDNP0 TUPN3 TUPN2 TUPN1 TUPN0 TDNN3 TDNN2 TDNN1 TDNN0 SIGN MAG8 MAG7 MAG6 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0 DONE VDD VSS keesar_logic
Xcore VDD VSS VREF VCM VINP VINN EN SAMP SAMPE STROBE UPP8 UPP7 UPP6 UPP5 UPP4 UPP3 UPP2 UPP1 UPP0 DNP8 DNP7 DNP6 DNP5 DNP4 DNP3 DNP2 DNP1 DNP0 UPN8 UPN7 UPN6 UPN5 UPN4 UPN3 UPN2 UPN1 UPN0 DNN8 DNN7 DNN6 DNN5 DNN4 DNN3 DNN2 DNN1 DNN0 TUPP3 TUPP2 TUPP1 TUPP0 TDNP3 TDNP2 TDNP1 TDNP0 TUPN3 TUPN2 TUPN1 TUPN0 TDNN3 TDNN2 TDNN1 TDNN0 DEC keesar_core
.ends keesar_adc
