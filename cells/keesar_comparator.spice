* keesar_comparator: preamp into StrongARM latch, bias gated by EN

.subckt keesar_comparator INP INN STROBE EN DEC DECB VDD VSS
XBIAS VBP EN VDD VSS keesar_bias
XPRE INP INN OUTP OUTN VBP VDD VSS keesar_preamp
XLATCH OUTP OUTN STROBE DEC DECB VDD VSS keesar_latch

* estimated wire load
CW1 VBP VSS 5f
CW2 OUTP VSS 5f
CW3 OUTN VSS 5f

.ends keesar_comparator
