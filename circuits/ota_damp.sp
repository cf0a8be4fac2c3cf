.subckt ota_damp inp inn outp outn ib vcm vdd vss

* TAIL MIRROR
* Each device is 22.4 um by 22.4 um (about 500 um2) at the W/L of two 2/4 units, in 2.8 um
* fingers like the loop OTA's.
xmpb_1 ib ib vdd vdd sg13_lv_pmos w=2.8u l=22.4u $ eighth of the diode, 2.8 um fingers as the 2/4 units' Vsg
xmpb_2 ib ib vdd vdd sg13_lv_pmos w=2.8u l=22.4u $ eighth of the diode, 2.8 um fingers as the 2/4 units' Vsg
xmpb_3 ib ib vdd vdd sg13_lv_pmos w=2.8u l=22.4u $ eighth of the diode, 2.8 um fingers as the 2/4 units' Vsg
xmpb_4 ib ib vdd vdd sg13_lv_pmos w=2.8u l=22.4u $ eighth of the diode, 2.8 um fingers as the 2/4 units' Vsg
xmpb_5 ib ib vdd vdd sg13_lv_pmos w=2.8u l=22.4u $ eighth of the diode, 2.8 um fingers as the 2/4 units' Vsg
xmpb_6 ib ib vdd vdd sg13_lv_pmos w=2.8u l=22.4u $ eighth of the diode, 2.8 um fingers as the 2/4 units' Vsg
xmpb_7 ib ib vdd vdd sg13_lv_pmos w=2.8u l=22.4u $ eighth of the diode, 2.8 um fingers as the 2/4 units' Vsg
xmpb_8 ib ib vdd vdd sg13_lv_pmos w=2.8u l=22.4u $ eighth of the diode, 2.8 um fingers as the 2/4 units' Vsg
xmpt_1 tail ib vdd vdd sg13_lv_pmos w=2.8u l=22.4u $ eighth of the tail, 1:1 with the diode, long L for 6 UT of Vsd
xmpt_2 tail ib vdd vdd sg13_lv_pmos w=2.8u l=22.4u $ eighth of the tail, 1:1 with the diode, long L for 6 UT of Vsd
xmpt_3 tail ib vdd vdd sg13_lv_pmos w=2.8u l=22.4u $ eighth of the tail, 1:1 with the diode, long L for 6 UT of Vsd
xmpt_4 tail ib vdd vdd sg13_lv_pmos w=2.8u l=22.4u $ eighth of the tail, 1:1 with the diode, long L for 6 UT of Vsd
xmpt_5 tail ib vdd vdd sg13_lv_pmos w=2.8u l=22.4u $ eighth of the tail, 1:1 with the diode, long L for 6 UT of Vsd
xmpt_6 tail ib vdd vdd sg13_lv_pmos w=2.8u l=22.4u $ eighth of the tail, 1:1 with the diode, long L for 6 UT of Vsd
xmpt_7 tail ib vdd vdd sg13_lv_pmos w=2.8u l=22.4u $ eighth of the tail, 1:1 with the diode, long L for 6 UT of Vsd
xmpt_8 tail ib vdd vdd sg13_lv_pmos w=2.8u l=22.4u $ eighth of the tail, 1:1 with the diode, long L for 6 UT of Vsd

* INPUT PAIR
* Each side is 6 um by 4 um in four quarters of the common-centroid quad, each its own
* instance as in the layout, so that each draws its own mismatch.
xmp1_1 foldn inp tail tail sg13_lv_pmos w=1.5u l=4u $ quarter of the side, weak inversion
xmp1_2 foldn inp tail tail sg13_lv_pmos w=1.5u l=4u $ quarter of the side, weak inversion
xmp1_3 foldn inp tail tail sg13_lv_pmos w=1.5u l=4u $ quarter of the side, weak inversion
xmp1_4 foldn inp tail tail sg13_lv_pmos w=1.5u l=4u $ quarter of the side, weak inversion
xmp2_1 foldp inn tail tail sg13_lv_pmos w=1.5u l=4u $ quarter of the side, weak inversion
xmp2_2 foldp inn tail tail sg13_lv_pmos w=1.5u l=4u $ quarter of the side, weak inversion
xmp2_3 foldp inn tail tail sg13_lv_pmos w=1.5u l=4u $ quarter of the side, weak inversion
xmp2_4 foldp inn tail tail sg13_lv_pmos w=1.5u l=4u $ quarter of the side, weak inversion

* FOLDING SINKS BY REPLICA
xmpr nbias ib vdd vdd sg13_lv_pmos w=3u l=4u $ 3/4 of the tail, one sink's current
xmnr nbias nbias vss vss sg13_lv_nmos w=0.15u l=160u $ one sink
xmfp foldp nbias vss vss sg13_lv_nmos w=0.15u l=160u $ 1.5 x Itail/2
xmfn foldn nbias vss vss sg13_lv_nmos w=0.15u l=160u $ 1.5 x Itail/2

* CASCODE BIAS
* The stack runs at a sink's current, so its shorter replica sits a little above the sinks'
* density. At Itail/8 it put the fold node under the sinks' saturation voltage at fs and ff
* hot, and the sinks' output conductance took up to 15% of gm3.
xmpc ncas ib vdd vdd sg13_lv_pmos w=3u l=4u $ 3/4 of the tail, one sink's current
xmnc2 ncas ncas ncasl vss sg13_lv_nmos w=0.2u l=2.5u $ about 40 times the cascode density, lifts the fold node
xmnc1 ncasl ncasl vss vss sg13_lv_nmos w=0.15u l=200u $ sink replica at 1.25 times the sinks' density

* CASCODES AND LOADS
xmcp outp ncas foldp vss sg13_lv_nmos w=0.5u l=0.5u $ cascode density of the loop OTA
xmcn outn ncas foldn vss sg13_lv_nmos w=0.5u l=0.5u $ cascode density of the loop OTA
xmkp outp vcm loadp loadp sg13_lv_pmos w=1.5u l=1u $ cascode density of the loop OTA
xmkn outn vcm loadn loadn sg13_lv_pmos w=1.5u l=1u $ cascode density of the loop OTA
xmlp loadp ib vdd vdd sg13_lv_pmos w=1u l=4u $ Itail/4
xmln loadn ib vdd vdd sg13_lv_pmos w=1u l=4u $ Itail/4

.ends ota_damp
