.subckt ota_damp10k inp inn outp outn ib vcm vdd vss

* Every device keeps the inversion coefficient of its counterpart in ota_damp
* at three times the current. Only the input pair and the cascodes are shortened.

* TAIL MIRROR
xmpb ib ib vdd vdd sg13_lv_pmos w=39u l=13u ng=3 $ 507 um2, W/L 3, tail mismatch near 0.45%
xmpt tail ib vdd vdd sg13_lv_pmos w=39u l=13u ng=3 $ 507 um2, W/L 3, 1:1 with the diode

* INPUT PAIR
xmp1_1 foldn inp tail tail sg13_lv_pmos w=1.125u l=1u $ quarter of the side, L/4
xmp1_2 foldn inp tail tail sg13_lv_pmos w=1.125u l=1u $ quarter of the side, L/4
xmp1_3 foldn inp tail tail sg13_lv_pmos w=1.125u l=1u $ quarter of the side, L/4
xmp1_4 foldn inp tail tail sg13_lv_pmos w=1.125u l=1u $ quarter of the side, L/4
xmp2_1 foldp inn tail tail sg13_lv_pmos w=1.125u l=1u $ quarter of the side, L/4
xmp2_2 foldp inn tail tail sg13_lv_pmos w=1.125u l=1u $ quarter of the side, L/4
xmp2_3 foldp inn tail tail sg13_lv_pmos w=1.125u l=1u $ quarter of the side, L/4
xmp2_4 foldp inn tail tail sg13_lv_pmos w=1.125u l=1u $ quarter of the side, L/4

* FOLDING SINKS BY REPLICA
xmpr nbias ib vdd vdd sg13_lv_pmos w=9u l=4u ng=3 $ 3/4 of the tail, one sink's current
xmnr nbias nbias vss vss sg13_lv_nmos w=0.45u l=160u ng=3 $ one sink
xmfp foldp nbias vss vss sg13_lv_nmos w=0.45u l=160u ng=3 $ 1.5 x Itail/2
xmfn foldn nbias vss vss sg13_lv_nmos w=0.45u l=160u ng=3 $ 1.5 x Itail/2

* CASCODE BIAS
xmpc ncas ib vdd vdd sg13_lv_pmos w=9u l=4u ng=3 $ 3/4 of the tail, one sink's current
xmnc2 ncas ncas ncasl vss sg13_lv_nmos w=0.15u l=0.13u $ the cascodes' length, so the lift tracks their threshold
xmnc1 ncasl ncasl vss vss sg13_lv_nmos w=0.45u l=200u ng=3 $ sink replica at 1.25 times the sinks' density

* CASCODES AND LOADS
xmcp outp ncas foldp vss sg13_lv_nmos w=0.39u l=0.13u $ L/4 at the kit minimum
xmcn outn ncas foldn vss sg13_lv_nmos w=0.39u l=0.13u $ L/4 at the kit minimum
xmkp outp vcm loadp loadp sg13_lv_pmos w=4.5u l=1u $ ota_damp's length, for the output resistance
xmkn outn vcm loadn loadn sg13_lv_pmos w=4.5u l=1u $ ota_damp's length, for the output resistance
xmlp loadp ib vdd vdd sg13_lv_pmos w=3u l=4u $ Itail/4
xmln loadn ib vdd vdd sg13_lv_pmos w=3u l=4u $ Itail/4

* WIRE LOADS (ESTIMATES)
cwfp foldp vss 15f
cwfn foldn vss 15f
cwncas ncas vss 10f
cwlp loadp vss 3f
cwln loadn vss 3f
cwt tail vss 5f
.ends ota_damp10k
