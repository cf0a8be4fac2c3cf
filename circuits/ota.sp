.subckt ota inp inn outp outn ib vcm sense trim vdd vss

* The floor plan in layout/gyrator.py places these devices by their instance
* names, so a renamed device must be renamed there too. Every device that the
* layout draws apart (each quarter of a quad, each piece of the tail mirror, each
* sink in a stack) is its own single-finger instance here, because the kit's
* mismatch model draws one width error for each instance, fingers and all.

* TAIL MIRROR
* Each device is 44.8 um by 11.2 um (about 500 um2) at the W/L of eight 2/4 units, because
* its mismatch lands on the 10 kHz channel's ratio, which the search cannot trim. Keep the
* pieces 2.8 um wide. The kit's Vth follows the finger width, and 11.2 um fingers ran the
* other ib branches (2 um fingers) 8 to 14% above the tail.
xmpb_1 ib ib vdd vdd sg13_lv_pmos w=2.8u l=11.2u $ sixteenth of the diode, 2.8 um fingers as the 2/4 units' Vsg
xmpb_2 ib ib vdd vdd sg13_lv_pmos w=2.8u l=11.2u $ sixteenth of the diode, 2.8 um fingers as the 2/4 units' Vsg
xmpb_3 ib ib vdd vdd sg13_lv_pmos w=2.8u l=11.2u $ sixteenth of the diode, 2.8 um fingers as the 2/4 units' Vsg
xmpb_4 ib ib vdd vdd sg13_lv_pmos w=2.8u l=11.2u $ sixteenth of the diode, 2.8 um fingers as the 2/4 units' Vsg
xmpb_5 ib ib vdd vdd sg13_lv_pmos w=2.8u l=11.2u $ sixteenth of the diode, 2.8 um fingers as the 2/4 units' Vsg
xmpb_6 ib ib vdd vdd sg13_lv_pmos w=2.8u l=11.2u $ sixteenth of the diode, 2.8 um fingers as the 2/4 units' Vsg
xmpb_7 ib ib vdd vdd sg13_lv_pmos w=2.8u l=11.2u $ sixteenth of the diode, 2.8 um fingers as the 2/4 units' Vsg
xmpb_8 ib ib vdd vdd sg13_lv_pmos w=2.8u l=11.2u $ sixteenth of the diode, 2.8 um fingers as the 2/4 units' Vsg
xmpb_9 ib ib vdd vdd sg13_lv_pmos w=2.8u l=11.2u $ sixteenth of the diode, 2.8 um fingers as the 2/4 units' Vsg
xmpb_10 ib ib vdd vdd sg13_lv_pmos w=2.8u l=11.2u $ sixteenth of the diode, 2.8 um fingers as the 2/4 units' Vsg
xmpb_11 ib ib vdd vdd sg13_lv_pmos w=2.8u l=11.2u $ sixteenth of the diode, 2.8 um fingers as the 2/4 units' Vsg
xmpb_12 ib ib vdd vdd sg13_lv_pmos w=2.8u l=11.2u $ sixteenth of the diode, 2.8 um fingers as the 2/4 units' Vsg
xmpb_13 ib ib vdd vdd sg13_lv_pmos w=2.8u l=11.2u $ sixteenth of the diode, 2.8 um fingers as the 2/4 units' Vsg
xmpb_14 ib ib vdd vdd sg13_lv_pmos w=2.8u l=11.2u $ sixteenth of the diode, 2.8 um fingers as the 2/4 units' Vsg
xmpb_15 ib ib vdd vdd sg13_lv_pmos w=2.8u l=11.2u $ sixteenth of the diode, 2.8 um fingers as the 2/4 units' Vsg
xmpb_16 ib ib vdd vdd sg13_lv_pmos w=2.8u l=11.2u $ sixteenth of the diode, 2.8 um fingers as the 2/4 units' Vsg
xmpt_1 tail ib vdd vdd sg13_lv_pmos w=2.8u l=11.2u $ sixteenth of the tail, 1:1 with the diode, long L for 6 UT of Vsd
xmpt_2 tail ib vdd vdd sg13_lv_pmos w=2.8u l=11.2u $ sixteenth of the tail, 1:1 with the diode, long L for 6 UT of Vsd
xmpt_3 tail ib vdd vdd sg13_lv_pmos w=2.8u l=11.2u $ sixteenth of the tail, 1:1 with the diode, long L for 6 UT of Vsd
xmpt_4 tail ib vdd vdd sg13_lv_pmos w=2.8u l=11.2u $ sixteenth of the tail, 1:1 with the diode, long L for 6 UT of Vsd
xmpt_5 tail ib vdd vdd sg13_lv_pmos w=2.8u l=11.2u $ sixteenth of the tail, 1:1 with the diode, long L for 6 UT of Vsd
xmpt_6 tail ib vdd vdd sg13_lv_pmos w=2.8u l=11.2u $ sixteenth of the tail, 1:1 with the diode, long L for 6 UT of Vsd
xmpt_7 tail ib vdd vdd sg13_lv_pmos w=2.8u l=11.2u $ sixteenth of the tail, 1:1 with the diode, long L for 6 UT of Vsd
xmpt_8 tail ib vdd vdd sg13_lv_pmos w=2.8u l=11.2u $ sixteenth of the tail, 1:1 with the diode, long L for 6 UT of Vsd
xmpt_9 tail ib vdd vdd sg13_lv_pmos w=2.8u l=11.2u $ sixteenth of the tail, 1:1 with the diode, long L for 6 UT of Vsd
xmpt_10 tail ib vdd vdd sg13_lv_pmos w=2.8u l=11.2u $ sixteenth of the tail, 1:1 with the diode, long L for 6 UT of Vsd
xmpt_11 tail ib vdd vdd sg13_lv_pmos w=2.8u l=11.2u $ sixteenth of the tail, 1:1 with the diode, long L for 6 UT of Vsd
xmpt_12 tail ib vdd vdd sg13_lv_pmos w=2.8u l=11.2u $ sixteenth of the tail, 1:1 with the diode, long L for 6 UT of Vsd
xmpt_13 tail ib vdd vdd sg13_lv_pmos w=2.8u l=11.2u $ sixteenth of the tail, 1:1 with the diode, long L for 6 UT of Vsd
xmpt_14 tail ib vdd vdd sg13_lv_pmos w=2.8u l=11.2u $ sixteenth of the tail, 1:1 with the diode, long L for 6 UT of Vsd
xmpt_15 tail ib vdd vdd sg13_lv_pmos w=2.8u l=11.2u $ sixteenth of the tail, 1:1 with the diode, long L for 6 UT of Vsd
xmpt_16 tail ib vdd vdd sg13_lv_pmos w=2.8u l=11.2u $ sixteenth of the tail, 1:1 with the diode, long L for 6 UT of Vsd

* INPUT PAIR
* Each side is 24 um by 4 um in four quarters of the common-centroid quad.
xmp1_1 foldn inp tail tail sg13_lv_pmos w=6u l=4u $ quarter of the side, weak inversion, gate area for offset
xmp1_2 foldn inp tail tail sg13_lv_pmos w=6u l=4u $ quarter of the side, weak inversion, gate area for offset
xmp1_3 foldn inp tail tail sg13_lv_pmos w=6u l=4u $ quarter of the side, weak inversion, gate area for offset
xmp1_4 foldn inp tail tail sg13_lv_pmos w=6u l=4u $ quarter of the side, weak inversion, gate area for offset
xmp2_1 foldp inn tail tail sg13_lv_pmos w=6u l=4u $ quarter of the side, weak inversion, gate area for offset
xmp2_2 foldp inn tail tail sg13_lv_pmos w=6u l=4u $ quarter of the side, weak inversion, gate area for offset
xmp2_3 foldp inn tail tail sg13_lv_pmos w=6u l=4u $ quarter of the side, weak inversion, gate area for offset
xmp2_4 foldp inn tail tail sg13_lv_pmos w=6u l=4u $ quarter of the side, weak inversion, gate area for offset

* FOLDING SINKS
* Each fold node sinks 1.5 times the pair current (Itail/2 fixed, Itail/4 trim), so
* its cascode and load run at Itail/4. The reference stays at Itail/4, because gate
* leakage of the long sinks took up to a quarter of an Itail/8 reference at ff_hot.
* The trim is two units a side. At ff_hot and code 0 the reference sits at 2.2 UT, where
* a unit's current still rises with Vds, and the fixed sinks run 19% above it, more
* than a trim of one unit could take out.
xmpr nbias ib vdd vdd sg13_lv_pmos w=4u l=4u ng=2 $ two units, Itail/4
xmnr_1 nbias nbias vss vss sg13_lv_nmos w=0.15u l=100u $ Itail/8, one of two for the reference
xmnr_2 nbias nbias vss vss sg13_lv_nmos w=0.15u l=100u $ Itail/8, one of two for the reference
xmfp_1 foldp nbias vss vss sg13_lv_nmos w=0.15u l=100u $ Itail/8, one of four for Itail/2
xmfp_2 foldp nbias vss vss sg13_lv_nmos w=0.15u l=100u $ Itail/8, one of four for Itail/2
xmfp_3 foldp nbias vss vss sg13_lv_nmos w=0.15u l=100u $ Itail/8, one of four for Itail/2
xmfp_4 foldp nbias vss vss sg13_lv_nmos w=0.15u l=100u $ Itail/8, one of four for Itail/2
xmfn_1 foldn nbias vss vss sg13_lv_nmos w=0.15u l=100u $ Itail/8, one of four for Itail/2
xmfn_2 foldn nbias vss vss sg13_lv_nmos w=0.15u l=100u $ Itail/8, one of four for Itail/2
xmfn_3 foldn nbias vss vss sg13_lv_nmos w=0.15u l=100u $ Itail/8, one of four for Itail/2
xmfn_4 foldn nbias vss vss sg13_lv_nmos w=0.15u l=100u $ Itail/8, one of four for Itail/2

* CASCODE BIAS
* The stack puts the fold node about one sink Vgs above vss, which the long sinks
* need in moderate inversion. A cascode gate on nbias left them in triode.
xmpc ncas ib vdd vdd sg13_lv_pmos w=2u l=4u $ one unit, Itail/8
xmnc2 ncas ncas ncasl vss sg13_lv_nmos w=0.25u l=2.5u $ 20 times the cascode density, lifts the fold node
xmnc1 ncasl ncasl vss vss sg13_lv_nmos w=0.15u l=200u $ sink replica at twice the sink density

* CASCODES AND LOADS
xmcp outp ncas foldp vss sg13_lv_nmos w=2u l=0.5u $ wide, weak inversion for the fold pole
xmcn outn ncas foldn vss sg13_lv_nmos w=2u l=0.5u $ wide, weak inversion for the fold pole
xmkp outp vcm loadp loadp sg13_lv_pmos w=6u l=1u $ gate on vcm hands the load the tail's headroom
xmkn outn vcm loadn loadn sg13_lv_pmos w=6u l=1u $ gate on vcm hands the load the tail's headroom
xmlp loadp ib vdd vdd sg13_lv_pmos w=4u l=4u ng=2 $ two units, Itail/4
xmln loadn ib vdd vdd sg13_lv_pmos w=4u l=4u ng=2 $ two units, Itail/4

* COMMON-MODE FEEDBACK
* Each sense device is 4 um by 4 um in four quarters of its quad.
xmsp sensep ib vdd vdd sg13_lv_pmos w=2u l=4u $ one unit, Itail/8
xmsn sensen ib vdd vdd sg13_lv_pmos w=2u l=4u $ one unit, Itail/8
xmsp1_1 vss outp sensep sensep sg13_lv_pmos w=1u l=4u $ quarter, same current density as the pair
xmsp1_2 vss outp sensep sensep sg13_lv_pmos w=1u l=4u $ quarter, same current density as the pair
xmsp1_3 vss outp sensep sensep sg13_lv_pmos w=1u l=4u $ quarter, same current density as the pair
xmsp1_4 vss outp sensep sensep sg13_lv_pmos w=1u l=4u $ quarter, same current density as the pair
xmsp2_1 sense vcm sensep sensep sg13_lv_pmos w=1u l=4u $ quarter, same current density as the pair
xmsp2_2 sense vcm sensep sensep sg13_lv_pmos w=1u l=4u $ quarter, same current density as the pair
xmsp2_3 sense vcm sensep sensep sg13_lv_pmos w=1u l=4u $ quarter, same current density as the pair
xmsp2_4 sense vcm sensep sensep sg13_lv_pmos w=1u l=4u $ quarter, same current density as the pair
xmsn1_1 vss outn sensen sensen sg13_lv_pmos w=1u l=4u $ quarter, same current density as the pair
xmsn1_2 vss outn sensen sensen sg13_lv_pmos w=1u l=4u $ quarter, same current density as the pair
xmsn1_3 vss outn sensen sensen sg13_lv_pmos w=1u l=4u $ quarter, same current density as the pair
xmsn1_4 vss outn sensen sensen sg13_lv_pmos w=1u l=4u $ quarter, same current density as the pair
xmsn2_1 sense vcm sensen sensen sg13_lv_pmos w=1u l=4u $ quarter, same current density as the pair
xmsn2_2 sense vcm sensen sensen sg13_lv_pmos w=1u l=4u $ quarter, same current density as the pair
xmsn2_3 sense vcm sensen sensen sg13_lv_pmos w=1u l=4u $ quarter, same current density as the pair
xmsn2_4 sense vcm sensen sensen sg13_lv_pmos w=1u l=4u $ quarter, same current density as the pair
* The loop leaves the cell as sense and trim, which the level above joins, so
* a bench can break it with no probe inside the drawn core.
xmnt trim trim vss vss sg13_lv_nmos w=0.15u l=100u $ Itail/8, the sink density
xmtp_1 foldp trim vss vss sg13_lv_nmos w=0.15u l=100u $ trim sink, one of two on the diode
xmtp_2 foldp trim vss vss sg13_lv_nmos w=0.15u l=100u $ trim sink, one of two on the diode
xmtn_1 foldn trim vss vss sg13_lv_nmos w=0.15u l=100u $ trim sink, one of two on the diode
xmtn_2 foldn trim vss vss sg13_lv_nmos w=0.15u l=100u $ trim sink, one of two on the diode

.ends ota
