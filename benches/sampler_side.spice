* KEESAR sampler benches: the board and one side of the core, with the core's estimated routes
* The deck adds the plate boxes (keesar_plates on bp8 ... bp0) and drives vinp, samp, sampe
* and low.

* board
Vvdd vdd 0 {vdd}
Vref_board vref_board 0 {vref}
Rref vref_board vref 10
Cref vref 0 100n
Vcm_board vcm_board 0 {vcm}
Rcm vcm_board vcm 10
Ccm vcm 0 100n
Ven en 0 {vdd}
Vstrobe strobe 0 0

* the P side, with the comparator's other input on VCM
Xboot vinp trackp gatep vdd 0 keesar_boot
Xsample vinp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 topp xp samp sampe gatep trackp vcm vdd 0 keesar_sampler
Xtrim tbp3 tbp2 tbp1 tbp0 low low low low low low low low vref vcm vdd 0 keesar_trim
Xarray topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 tbp3 tbp2 tbp1 tbp0 xp vcm 0 keesar_cdac
Xcomp topp vcm strobe en dec decb vdd 0 keesar_comparator
.nodeset v(dec)=0 v(decb)={vdd}

* the core's estimated routes
Cw_topp topp vcm 15f
Cw_xp xp 0 3f
Cw_bp8 bp8 0 10f
Cw_bp7 bp7 0 5f
Cw_bp6 bp6 0 5f
Cw_bp5 bp5 0 5f
Cw_bp4 bp4 0 5f
Cw_bp3 bp3 0 5f
Cw_bp2 bp2 0 5f
Cw_bp1 bp1 0 5f
Cw_bp0 bp0 0 5f
