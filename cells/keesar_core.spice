* KEESAR analog core: both arrays with their plates, samplers and trims, and the comparator
.subckt keesar_core VDD VSS VREF VCM VINP VINN EN SAMP SAMPE STROBE UPP8 UPP7 UPP6 UPP5 UPP4 UPP3 UPP2 UPP1 UPP0 DNP8 DNP7 DNP6 DNP5 DNP4 DNP3 DNP2 DNP1 DNP0 UPN8 UPN7 UPN6 UPN5 UPN4 UPN3 UPN2 UPN1 UPN0 DNN8 DNN7 DNN6 DNN5 DNN4 DNN3 DNN2 DNN1 DNN0 TUPP3 TUPP2 TUPP1 TUPP0 TDNP3 TDNP2 TDNP1 TDNP0 TUPN3 TUPN2 TUPN1 TUPN0 TDNN3 TDNN2 TDNN1 TDNN0 DEC

* sampling switches
Xsample_p VINP BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 TOPP XP SAMP SAMPE VCM VDD VSS keesar_sampler
Xsample_n VINN BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 TOPN XN SAMP SAMPE VCM VDD VSS keesar_sampler

* capacitor arrays with trim caps and dummy ring
Xarray TOPP TOPN BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 TBP3 TBP2 TBP1 TBP0 TBN3 TBN2 TBN1 TBN0 XP XN VCM VSS keesar_cdac

* bottom-plate switch boxes
Xplates_p BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 UPP8 UPP7 UPP6 UPP5 UPP4 UPP3 UPP2 UPP1 UPP0 DNP8 DNP7 DNP6 DNP5 DNP4 DNP3 DNP2 DNP1 DNP0 VREF VCM VDD VSS keesar_plates
Xplates_n BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 UPN8 UPN7 UPN6 UPN5 UPN4 UPN3 UPN2 UPN1 UPN0 DNN8 DNN7 DNN6 DNN5 DNN4 DNN3 DNN2 DNN1 DNN0 VREF VCM VDD VSS keesar_plates

* trim switch boxes
Xtrim_p TBP3 TBP2 TBP1 TBP0 TUPP3 TUPP2 TUPP1 TUPP0 TDNP3 TDNP2 TDNP1 TDNP0 VREF VCM VDD VSS keesar_trim
Xtrim_n TBN3 TBN2 TBN1 TBN0 TUPN3 TUPN2 TUPN1 TUPN0 TDNN3 TDNN2 TDNN1 TDNN0 VREF VCM VDD VSS keesar_trim

* comparator
Xcompare TOPP TOPN STROBE EN DEC DECB VDD VSS keesar_comparator

* estimated wire loads: 20 fF on each control line from the logic, 30 fF on the decision
Cw_upp8 UPP8 VSS 20f
Cw_upp7 UPP7 VSS 20f
Cw_upp6 UPP6 VSS 20f
Cw_upp5 UPP5 VSS 20f
Cw_upp4 UPP4 VSS 20f
Cw_upp3 UPP3 VSS 20f
Cw_upp2 UPP2 VSS 20f
Cw_upp1 UPP1 VSS 20f
Cw_upp0 UPP0 VSS 20f
Cw_dnp8 DNP8 VSS 20f
Cw_dnp7 DNP7 VSS 20f
Cw_dnp6 DNP6 VSS 20f
Cw_dnp5 DNP5 VSS 20f
Cw_dnp4 DNP4 VSS 20f
Cw_dnp3 DNP3 VSS 20f
Cw_dnp2 DNP2 VSS 20f
Cw_dnp1 DNP1 VSS 20f
Cw_dnp0 DNP0 VSS 20f
Cw_upn8 UPN8 VSS 20f
Cw_upn7 UPN7 VSS 20f
Cw_upn6 UPN6 VSS 20f
Cw_upn5 UPN5 VSS 20f
Cw_upn4 UPN4 VSS 20f
Cw_upn3 UPN3 VSS 20f
Cw_upn2 UPN2 VSS 20f
Cw_upn1 UPN1 VSS 20f
Cw_upn0 UPN0 VSS 20f
Cw_dnn8 DNN8 VSS 20f
Cw_dnn7 DNN7 VSS 20f
Cw_dnn6 DNN6 VSS 20f
Cw_dnn5 DNN5 VSS 20f
Cw_dnn4 DNN4 VSS 20f
Cw_dnn3 DNN3 VSS 20f
Cw_dnn2 DNN2 VSS 20f
Cw_dnn1 DNN1 VSS 20f
Cw_dnn0 DNN0 VSS 20f
Cw_tupp3 TUPP3 VSS 20f
Cw_tupp2 TUPP2 VSS 20f
Cw_tupp1 TUPP1 VSS 20f
Cw_tupp0 TUPP0 VSS 20f
Cw_tdnp3 TDNP3 VSS 20f
Cw_tdnp2 TDNP2 VSS 20f
Cw_tdnp1 TDNP1 VSS 20f
Cw_tdnp0 TDNP0 VSS 20f
Cw_tupn3 TUPN3 VSS 20f
Cw_tupn2 TUPN2 VSS 20f
Cw_tupn1 TUPN1 VSS 20f
Cw_tupn0 TUPN0 VSS 20f
Cw_tdnn3 TDNN3 VSS 20f
Cw_tdnn2 TDNN2 VSS 20f
Cw_tdnn1 TDNN1 VSS 20f
Cw_tdnn0 TDNN0 VSS 20f
Cw_samp SAMP VSS 20f
Cw_sampe SAMPE VSS 20f
Cw_strobe STROBE VSS 20f
Cw_dec DEC VSS 30f
.ends keesar_core
