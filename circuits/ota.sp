.subckt ota inp inn outp outn ib vcm sense trim vdd vss

* The floor plan in layout/gyrator.py places these devices by their instance
* names, so a renamed device must be renamed there too.

* TAIL MIRROR
xmpb ib ib vdd vdd sg13_lv_pmos w=16u l=4u ng=8 $ eight 2/4 units, 1:1 with the tail
xmpt tail ib vdd vdd sg13_lv_pmos w=16u l=4u ng=8 $ long L, so the tail matches the diode at 6 UT of Vsd

* INPUT PAIR
xmp1 foldn inp tail tail sg13_lv_pmos w=24u l=4u ng=4 $ weak inversion, gate area for offset
xmp2 foldp inn tail tail sg13_lv_pmos w=24u l=4u ng=4 $ weak inversion, gate area for offset

* FOLDING SINKS
* Each fold node sinks 1.5 times the pair current (5/8 Itail fixed, Itail/8 trim), so
* its cascode and load run at Itail/4. The reference stays at Itail/4, because gate
* leakage of the long sinks took up to a quarter of an Itail/8 reference at ff_hot.
xmpr nbias ib vdd vdd sg13_lv_pmos w=4u l=4u ng=2 $ two units, Itail/4
xmnr nbias nbias vss vss sg13_lv_nmos w=0.3u l=100u ng=2 $ two sink fingers, Itail/8 each
xmfp foldp nbias vss vss sg13_lv_nmos w=0.75u l=100u ng=5 $ five sink fingers, 5/8 Itail
xmfn foldn nbias vss vss sg13_lv_nmos w=0.75u l=100u ng=5 $ five sink fingers, 5/8 Itail

* CASCODE BIAS
* The stack puts the fold node about one sink Vgs above vss, which the long sinks
* need in moderate inversion. A cascode gate on nbias left them in triode.
xmpc ncas ib vdd vdd sg13_lv_pmos w=2u l=4u $ one unit, Itail/8
xmnc2 ncas ncas ncasl vss sg13_lv_nmos w=0.25u l=2.5u $ 20 times the cascode density, lifts the fold node
xmnc1 ncasl ncasl vss vss sg13_lv_nmos w=0.15u l=200u $ sink replica at twice the sink finger density

* CASCODES AND LOADS
xmcp outp ncas foldp vss sg13_lv_nmos w=2u l=0.5u $ wide, weak inversion for the fold pole
xmcn outn ncas foldn vss sg13_lv_nmos w=2u l=0.5u $ wide, weak inversion for the fold pole
xmkp outp vcm loadp loadp sg13_lv_pmos w=6u l=1u $ gate on vcm hands the load the tail's headroom
xmkn outn vcm loadn loadn sg13_lv_pmos w=6u l=1u $ gate on vcm hands the load the tail's headroom
xmlp loadp ib vdd vdd sg13_lv_pmos w=4u l=4u ng=2 $ two units, Itail/4
xmln loadn ib vdd vdd sg13_lv_pmos w=4u l=4u ng=2 $ two units, Itail/4

* COMMON-MODE FEEDBACK
xmsp sensep ib vdd vdd sg13_lv_pmos w=2u l=4u $ one unit, Itail/8
xmsn sensen ib vdd vdd sg13_lv_pmos w=2u l=4u $ one unit, Itail/8
xmsp1 vss outp sensep sensep sg13_lv_pmos w=4u l=4u $ same current density as the pair
xmsp2 sense vcm sensep sensep sg13_lv_pmos w=4u l=4u $ same current density as the pair
xmsn1 vss outn sensen sensen sg13_lv_pmos w=4u l=4u $ same current density as the pair
xmsn2 sense vcm sensen sensen sg13_lv_pmos w=4u l=4u $ same current density as the pair
* The loop leaves the cell as sense and trim, which the level above joins, so
* a bench can break it with no probe inside the drawn core.
xmnt trim trim vss vss sg13_lv_nmos w=0.15u l=100u $ Itail/8, the sink finger density
xmtp foldp trim vss vss sg13_lv_nmos w=0.15u l=100u $ trim sink, 1:1 with the diode
xmtn foldn trim vss vss sg13_lv_nmos w=0.15u l=100u $ trim sink, 1:1 with the diode

.ends ota
