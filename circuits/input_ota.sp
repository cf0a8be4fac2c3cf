.subckt input_ota inp inn outp outn ib vcm vdd vss

* TAIL MIRROR
* About 500 um2 a device at the W/L of eight 2/4 units, because the tail's mismatch
* lands on the 10 kHz channel's ratio, which the search cannot trim. The fingers are
* 2.8 um wide, as in the loop OTA, so the loads keep their ratio to the tail.
xmpb ib ib vdd vdd sg13_lv_pmos w=44.8u l=11.2u ng=16 $ 500 um2 at the W/L of eight 2/4 units, 1:1 with the tail
xmpt tail ib vdd vdd sg13_lv_pmos w=44.8u l=11.2u ng=16 $ 500 um2 at the W/L of eight 2/4 units, long L for the tail's Vsd

* INPUT PAIR
* The n-well goes on vdd. The body effect lifts the sources, so the pair stays in weak
* inversion with its gates at the shunt, near ground.
xmp1 foldn inp tail vdd sg13_lv_pmos w=5u l=3u ng=2 $ inversion coefficient near 0.05 at ff_hot, Vsg for both the sink and the pair at 1.08 V
xmp2 foldp inn tail vdd sg13_lv_pmos w=5u l=3u ng=2 $ inversion coefficient near 0.05 at ff_hot, Vsg for both the sink and the pair at 1.08 V

* FOLDING SINKS BY REPLICA
xmpr nbias ib vdd vdd sg13_lv_pmos w=4u l=4u ng=2 $ two units, Itail/4, large against the sinks' gate leakage
xmnr nbias nbias vss vss sg13_lv_nmos w=0.3u l=50u ng=2 $ long and narrow so Vgs stays above 3 UT at ff_hot
xmfp foldp nbias vss vss sg13_lv_nmos w=0.9u l=50u ng=6 $ three reference units, 1.5 x Itail/2
xmfn foldn nbias vss vss sg13_lv_nmos w=0.9u l=50u ng=6 $ three reference units, 1.5 x Itail/2

* CASCODE BIAS
* The sink replica shares the sinks' gate and is sized to carry 0.85 of its saturated
* current, so it settles at a fixed fraction of the sinks' saturation voltage. A diode
* replica followed the sinks' Vgs instead, which left the pair short of Vsd at sf and ff.
xmpc ncas ib vdd vdd sg13_lv_pmos w=1u l=4u $ half unit, Itail/16
xmnc2 ncas ncas ncasl vss sg13_lv_nmos w=0.4u l=2.5u $ 25 times the cascode density, lifts the fold node
xmnc1 ncasl nbias vss vss sg13_lv_nmos w=0.15u l=85u $ sink replica at 0.85 of its saturated current

* CASCODES AND LOADS
xmcp outp ncas foldp vss sg13_lv_nmos w=8u l=0.5u $ wide, weak inversion
xmcn outn ncas foldn vss sg13_lv_nmos w=8u l=0.5u $ wide, weak inversion
xmkp outp vcm loadp loadp sg13_lv_pmos w=24u l=1u $ cascode density of the loop OTA
xmkn outn vcm loadn loadn sg13_lv_pmos w=24u l=1u $ cascode density of the loop OTA
xmlp loadp ib vdd vdd sg13_lv_pmos w=4u l=4u ng=2 $ two units, Itail/4
xmln loadn ib vdd vdd sg13_lv_pmos w=4u l=4u ng=2 $ two units, Itail/4

* WIRE LOADS (ESTIMATES)
cwfp foldp vss 2f
cwfn foldn vss 2f
cwlp loadp vss 1f
cwln loadn vss 1f
cwt tail vss 2f
.ends input_ota
