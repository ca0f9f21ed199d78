* Trim switch boxes of one array, bits 3 down to 0
.subckt keesar_trim TB3 TB2 TB1 TB0 TUP3 TUP2 TUP1 TUP0 TDN3 TDN2 TDN1 TDN0 VREF VCM VDD VSS

* The trim caps reach the top plate through the series coupling cap, so each plate carries
* under 0.2 LSB and the smallest box settles them in well under a nanosecond.
Xbox3 TB3 TUP3 TDN3 VREF VCM VDD VSS keesar_swbox k=1
Xbox2 TB2 TUP2 TDN2 VREF VCM VDD VSS keesar_swbox k=1
Xbox1 TB1 TUP1 TDN1 VREF VCM VDD VSS keesar_swbox k=1
Xbox0 TB0 TUP0 TDN0 VREF VCM VDD VSS keesar_swbox k=1

.ends keesar_trim
