.subckt input_ota10k inp inn outp outn ib vcm vdd vss

* Every device keeps the inversion coefficient of its counterpart in input_ota
* at three times the current. Only the input pair and the cascodes are shortened.

* TAIL MIRROR
xmpb ib ib vdd vdd sg13_lv_pmos w=78u l=6.5u ng=12 $ 507 um2, W/L 12, tail mismatch near 0.45%
xmpt tail ib vdd vdd sg13_lv_pmos w=78u l=6.5u ng=12 $ 507 um2, W/L 12, 1:1 with the diode

* INPUT PAIR
* The n-well goes on vdd, as in input_ota, so the pair stays in weak inversion
* with its gates at the shunt.
xmp1 foldn inp tail vdd sg13_lv_pmos w=3.75u l=0.75u ng=2 $ input_ota's density at L/4
xmp2 foldp inn tail vdd sg13_lv_pmos w=3.75u l=0.75u ng=2 $ input_ota's density at L/4

* FOLDING SINKS BY REPLICA
xmpr nbias ib vdd vdd sg13_lv_pmos w=12u l=4u ng=6 $ Itail/4
xmnr nbias nbias vss vss sg13_lv_nmos w=0.9u l=50u ng=6 $ input_ota's reference at three times the width
xmfp foldp nbias vss vss sg13_lv_nmos w=2.7u l=50u ng=18 $ three reference units, 1.5 x Itail/2
xmfn foldn nbias vss vss sg13_lv_nmos w=2.7u l=50u ng=18 $ three reference units, 1.5 x Itail/2

* CASCODE BIAS
xmpc ncas ib vdd vdd sg13_lv_pmos w=3u l=4u ng=3 $ Itail/16
xmnc2 ncas ncas ncasl vss sg13_lv_nmos w=0.15u l=0.13u $ the cascodes' length, so the lift tracks their threshold
xmnc1 ncasl nbias vss vss sg13_lv_nmos w=0.45u l=85u ng=3 $ sink replica at 0.85 of its saturated current

* CASCODES AND LOADS
xmcp outp ncas foldp vss sg13_lv_nmos w=6.24u l=0.13u $ L/4 at the kit minimum
xmcn outn ncas foldn vss sg13_lv_nmos w=6.24u l=0.13u $ L/4 at the kit minimum
xmkp outp vcm loadp loadp sg13_lv_pmos w=72u l=1u ng=4 $ input_ota's length, for the output resistance
xmkn outn vcm loadn loadn sg13_lv_pmos w=72u l=1u ng=4 $ input_ota's length, for the output resistance
xmlp loadp ib vdd vdd sg13_lv_pmos w=12u l=4u ng=6 $ Itail/4
xmln loadn ib vdd vdd sg13_lv_pmos w=12u l=4u ng=6 $ Itail/4

* WIRE LOADS (ESTIMATES)
cwfp foldp vss 15f
cwfn foldn vss 15f
cwncas ncas vss 10f
cwlp loadp vss 3f
cwln loadn vss 3f
cwt tail vss 6f
.ends input_ota10k
