.subckt ota10k inp inn outp outn ib vcm sense trim vdd vss

* Every device keeps the inversion coefficient of its counterpart in ota at
* three times the current, so W/L is three times ota's. Only the input pair and
* the folding-node cascodes are shortened, because they set the internal pole.
* Loads, trim sinks and references keep ota's lengths, which holds the DC gain.

* TAIL MIRROR
* With 6.5 um fingers the loads and references at L = 4 um ran 12% high against
* the diode at ff_hot. Fingers of 2.5 um keep them within 1% at the three corners.
xmpb ib ib vdd vdd sg13_lv_pmos w=77.5u l=6.45u ng=31 $ 500 um2 at W/L 12, 2.5 um fingers for the 2/4 units' Vsg
xmpt tail ib vdd vdd sg13_lv_pmos w=77.5u l=6.45u ng=31 $ 500 um2 at W/L 12, 1:1 with the diode

* INPUT PAIR
* A sixth of ota's length rather than a quarter. At 1 um the pair's gate overlap
* and the 15 fF of wiring held gm1's pole at 770 kHz at tt, which raised Q to 8.95
* and the peak gain to 21.1 dB. At 0.5 um the pole passed 1.1 MHz, but the short
* pair's gm drifted against the 1 kHz pair's and the ratio of the two centres moved
* 3.3% over the crossings.
xmp1_1 foldn inp tail tail sg13_lv_pmos w=2.92u l=0.65u ng=2 $ quarter of the side, two fingers on one drain
xmp1_2 foldn inp tail tail sg13_lv_pmos w=2.92u l=0.65u ng=2 $ quarter of the side, two fingers on one drain
xmp1_3 foldn inp tail tail sg13_lv_pmos w=2.92u l=0.65u ng=2 $ quarter of the side, two fingers on one drain
xmp1_4 foldn inp tail tail sg13_lv_pmos w=2.92u l=0.65u ng=2 $ quarter of the side, two fingers on one drain
xmp2_1 foldp inn tail tail sg13_lv_pmos w=2.92u l=0.65u ng=2 $ quarter of the side, two fingers on one drain
xmp2_2 foldp inn tail tail sg13_lv_pmos w=2.92u l=0.65u ng=2 $ quarter of the side, two fingers on one drain
xmp2_3 foldp inn tail tail sg13_lv_pmos w=2.92u l=0.65u ng=2 $ quarter of the side, two fingers on one drain
xmp2_4 foldp inn tail tail sg13_lv_pmos w=2.92u l=0.65u ng=2 $ quarter of the side, two fingers on one drain

* FOLDING SINKS
* The fixed sinks and their reference are twice ota's length. At ff_hot and code 0 its
* reference sat at 2.2 UT, and the sinks ran 19% above it, more than the trim could take
* out. ota doubles its trim instead, which here left node B's loop 26 deg of margin.
xmpr nbias ib vdd vdd sg13_lv_pmos w=12u l=4u ng=6 $ Itail/4
xmnr_1 nbias nbias vss vss sg13_lv_nmos w=0.45u l=200u ng=3 $ Itail/8, one of two for the reference
xmnr_2 nbias nbias vss vss sg13_lv_nmos w=0.45u l=200u ng=3 $ Itail/8, one of two for the reference
xmfp_1 foldp nbias vss vss sg13_lv_nmos w=0.45u l=200u ng=3 $ Itail/8, one of five for 5/8 Itail
xmfp_2 foldp nbias vss vss sg13_lv_nmos w=0.45u l=200u ng=3 $ Itail/8, one of five for 5/8 Itail
xmfp_3 foldp nbias vss vss sg13_lv_nmos w=0.45u l=200u ng=3 $ Itail/8, one of five for 5/8 Itail
xmfp_4 foldp nbias vss vss sg13_lv_nmos w=0.45u l=200u ng=3 $ Itail/8, one of five for 5/8 Itail
xmfp_5 foldp nbias vss vss sg13_lv_nmos w=0.45u l=200u ng=3 $ Itail/8, one of five for 5/8 Itail
xmfn_1 foldn nbias vss vss sg13_lv_nmos w=0.45u l=200u ng=3 $ Itail/8, one of five for 5/8 Itail
xmfn_2 foldn nbias vss vss sg13_lv_nmos w=0.45u l=200u ng=3 $ Itail/8, one of five for 5/8 Itail
xmfn_3 foldn nbias vss vss sg13_lv_nmos w=0.45u l=200u ng=3 $ Itail/8, one of five for 5/8 Itail
xmfn_4 foldn nbias vss vss sg13_lv_nmos w=0.45u l=200u ng=3 $ Itail/8, one of five for 5/8 Itail
xmfn_5 foldn nbias vss vss sg13_lv_nmos w=0.45u l=200u ng=3 $ Itail/8, one of five for 5/8 Itail

* CASCODE BIAS
xmpc ncas ib vdd vdd sg13_lv_pmos w=6u l=4u ng=3 $ Itail/8
xmnc2 ncas ncas ncasl vss sg13_lv_nmos w=0.15u l=0.13u $ the cascodes' length, so the lift tracks their threshold
xmnc1 ncasl ncasl vss vss sg13_lv_nmos w=0.45u l=200u ng=3 $ sink replica at the sink density

* CASCODES AND LOADS
xmcp outp ncas foldp vss sg13_lv_nmos w=1.56u l=0.13u $ L/4 at the kit minimum, for the fold pole
xmcn outn ncas foldn vss sg13_lv_nmos w=1.56u l=0.13u $ L/4 at the kit minimum, for the fold pole
xmkp outp vcm loadp loadp sg13_lv_pmos w=18u l=1u $ ota's length, for the output resistance
xmkn outn vcm loadn loadn sg13_lv_pmos w=18u l=1u $ ota's length, for the output resistance
xmlp loadp ib vdd vdd sg13_lv_pmos w=12u l=4u ng=6 $ Itail/4
xmln loadn ib vdd vdd sg13_lv_pmos w=12u l=4u ng=6 $ Itail/4

* COMMON-MODE FEEDBACK
xmsp sensep ib vdd vdd sg13_lv_pmos w=6u l=4u ng=3 $ Itail/8
xmsn sensen ib vdd vdd sg13_lv_pmos w=6u l=4u ng=3 $ Itail/8
xmsp1_1 vss outp sensep sensep sg13_lv_pmos w=3u l=4u $ quarter, same current density as ota's
xmsp1_2 vss outp sensep sensep sg13_lv_pmos w=3u l=4u $ quarter, same current density as ota's
xmsp1_3 vss outp sensep sensep sg13_lv_pmos w=3u l=4u $ quarter, same current density as ota's
xmsp1_4 vss outp sensep sensep sg13_lv_pmos w=3u l=4u $ quarter, same current density as ota's
xmsp2_1 sense vcm sensep sensep sg13_lv_pmos w=3u l=4u $ quarter, same current density as ota's
xmsp2_2 sense vcm sensep sensep sg13_lv_pmos w=3u l=4u $ quarter, same current density as ota's
xmsp2_3 sense vcm sensep sensep sg13_lv_pmos w=3u l=4u $ quarter, same current density as ota's
xmsp2_4 sense vcm sensep sensep sg13_lv_pmos w=3u l=4u $ quarter, same current density as ota's
xmsn1_1 vss outn sensen sensen sg13_lv_pmos w=3u l=4u $ quarter, same current density as ota's
xmsn1_2 vss outn sensen sensen sg13_lv_pmos w=3u l=4u $ quarter, same current density as ota's
xmsn1_3 vss outn sensen sensen sg13_lv_pmos w=3u l=4u $ quarter, same current density as ota's
xmsn1_4 vss outn sensen sensen sg13_lv_pmos w=3u l=4u $ quarter, same current density as ota's
xmsn2_1 sense vcm sensen sensen sg13_lv_pmos w=3u l=4u $ quarter, same current density as ota's
xmsn2_2 sense vcm sensen sensen sg13_lv_pmos w=3u l=4u $ quarter, same current density as ota's
xmsn2_3 sense vcm sensen sensen sg13_lv_pmos w=3u l=4u $ quarter, same current density as ota's
xmsn2_4 sense vcm sensen sensen sg13_lv_pmos w=3u l=4u $ quarter, same current density as ota's
xmnt trim trim vss vss sg13_lv_nmos w=0.45u l=100u ng=3 $ Itail/8, half the fixed sinks' length, which keeps the loop's pole
xmtp foldp trim vss vss sg13_lv_nmos w=0.45u l=100u ng=3 $ trim sink, 1:1 with the diode
xmtn foldn trim vss vss sg13_lv_nmos w=0.45u l=100u ng=3 $ trim sink, 1:1 with the diode

* WIRE LOADS (ESTIMATES)
* The folding nodes carry the drawn 1 kHz core's wiring, which does not shrink with the devices.
cwfp foldp vss 15f
cwfn foldn vss 15f
cwncas ncas vss 10f
cwlp loadp vss 3f
cwln loadn vss 3f
cwt tail vss 5f
.ends ota10k
