* ==============================================================================
* upconverter_lo.spice      LO port of the Gilbert upconverter
* ==============================================================================
* Two sg13_lv nMOS switch gates per phase. The bench holds their drains and
* sources (sd) at 0.3 V.
.subckt upconverter_lo lo sd vss

* Each gate is drawn as ten one-finger instances, because extraction gives
* every finger its own instance and the kit draws one length per instance.
* Junction areas stay 0, so the kit computes them per finger.
* gate 1
XM1_1   sd   lo   sd   vss   sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM1_2   sd   lo   sd   vss   sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM1_3   sd   lo   sd   vss   sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM1_4   sd   lo   sd   vss   sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM1_5   sd   lo   sd   vss   sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM1_6   sd   lo   sd   vss   sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM1_7   sd   lo   sd   vss   sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM1_8   sd   lo   sd   vss   sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM1_9   sd   lo   sd   vss   sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM1_10  sd   lo   sd   vss   sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* gate 2
XM2_1   sd   lo   sd   vss   sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2_2   sd   lo   sd   vss   sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2_3   sd   lo   sd   vss   sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2_4   sd   lo   sd   vss   sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2_5   sd   lo   sd   vss   sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2_6   sd   lo   sd   vss   sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2_7   sd   lo   sd   vss   sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2_8   sd   lo   sd   vss   sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2_9   sd   lo   sd   vss   sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2_10  sd   lo   sd   vss   sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends upconverter_lo
