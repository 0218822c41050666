* ==============================================================================
* upconverter_lo.spice      LO port of the Gilbert upconverter
* ==============================================================================
* Two sg13_lv nMOS switch gates per phase. The bench feeds their drains and
* sources (sd), as the upconverter's own quad would.
.subckt upconverter_lo lo sd vss
XM1   sd   lo   sd   vss   sg13_lv_nmos w=10u l=0.13u ng=10 m=1
XM2   sd   lo   sd   vss   sg13_lv_nmos w=10u l=0.13u ng=10 m=1
.ends upconverter_lo
