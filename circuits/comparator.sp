.subckt comparator inp inn clk clamp en ib out vdd vss

* ENABLE AND STROBE GATING
* Logic gates use L = 0.5 um, because minimum-length devices leak tens of nA
* at ff_hot while calibration is idle.
xmeninvp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.5u $ logic inverter
xmeninvn enb en vss vss sg13_lv_nmos w=0.3u l=0.5u $ logic inverter
xmnandp1 clkn clk vdd vdd sg13_lv_pmos w=0.5u l=0.5u $ logic nand
xmnandp2 clkn en vdd vdd sg13_lv_pmos w=0.5u l=0.5u $ logic nand
xmnandn1 clkn clk nandmid vss sg13_lv_nmos w=0.6u l=0.5u $ logic nand, stacked
xmnandn2 nandmid en vss vss sg13_lv_nmos w=0.6u l=0.5u $ logic nand, stacked
xmnandkeep nandmid en vdd vdd sg13_lv_pmos w=0.3u l=0.5u $ holds the stack node at vdd while idle
xmclkp clki clkn vdd vdd sg13_lv_pmos w=2u l=0.5u $ drives latch tail and four resets
xmclkn clki clkn vss vss sg13_lv_nmos w=1u l=0.5u $ drives latch tail and four resets

* CLAMP GATING
* clampi is high while clamp is high or en is low, so the idle latch inputs
* stay clamped whatever the logic leaves on clamp.
xmclinvp clampn clamp vdd vdd sg13_lv_pmos w=0.5u l=0.5u $ logic inverter
xmclinvn clampn clamp vss vss sg13_lv_nmos w=0.3u l=0.5u $ logic inverter
xmclnandp1 clampi clampn vdd vdd sg13_lv_pmos w=0.5u l=0.5u $ logic nand
xmclnandp2 clampi en vdd vdd sg13_lv_pmos w=0.5u l=0.5u $ logic nand
xmclnandn1 clampi clampn clampmid vss sg13_lv_nmos w=0.6u l=0.5u $ logic nand, stacked
xmclnandn2 clampmid en vss vss sg13_lv_nmos w=0.6u l=0.5u $ logic nand, stacked
xmclkeep clampmid en vdd vdd sg13_lv_pmos w=0.3u l=0.5u $ holds the stack node at vdd while idle

* BIAS
* The series switch opens the DAC branch when en is low, so its 50 nA stops
* instead of flowing to vss while calibration is idle.
xmbsw ib en nb vss sg13_lv_nmos w=0.5u l=2u $ long against leakage at ff_hot
xmbpu ib en vdd vdd sg13_lv_pmos w=0.5u l=0.5u $ parks the open branch at vdd, so the DAC output sits at zero Vds instead of floating
xmbdio nb nb vss vss sg13_lv_nmos w=0.5u l=20u $ long and narrow, out of deep weak inversion
xmboff nb enb vss vss sg13_lv_nmos w=0.3u l=1u $ holds the mirror off
xmbmir pb nb vss vss sg13_lv_nmos w=0.5u l=20u $ 1:1 copy, long against drain bias
xmbpdio pb pb vdd vdd sg13_lv_pmos w=2u l=2u $ tail mirror unit
xmbpoff pb en vdd vdd sg13_lv_pmos w=0.5u l=0.5u $ holds the tail off

* CLAMP REFERENCE
xmrsrc vref pb vdd vdd sg13_lv_pmos w=2u l=2u $ one tail unit, 55 nA
xmrdio vref vref vss vss sg13_lv_nmos w=0.3u l=20u $ long and narrow, 0.26 to 0.38 V for the latch pair
xmroff vref enb vss vss sg13_lv_nmos w=0.3u l=1u $ holds the reference at vss while idle

* PREAMPLIFIER
* While idle a diode trickles a fraction of a nA (tt, in the channel) into the
* tail. It holds the tail a little above node B, with the pair in weak inversion
* as when active. A tail pulled to vss accumulated the gates and moved f0 by 2%,
* and a floating tail left the operating point to leakage.
xmtail tail pb vdd vdd sg13_lv_pmos w=40u l=2u ng=20 $ 20 units, 1.1 uA
xmtrickle tail tail vdd vdd sg13_lv_pmos w=0.15u l=40u $ long and narrow, 27 nA at most at ff_hot
* The pair's gates sit on node B, so their tunnelling current loads it. At
* 416 um2 a side they leaked 0.47 nA each to the grounded drains at ff_hot
* while idle, which took gm2's trim current and left the whole channel's
* operating point to source or transient stepping there and at ss_cold.
* Node B sits one replica Vsg and one tail Vsd below vdd, so the pair's Vsg
* takes the tail's headroom. Its offset cancels in the double-sampled read,
* so it is short and wide for a low Vsg.
xmin1 pre_n inp tail tail sg13_lv_pmos w=120u l=0.5u ng=12 $ W/L 240, tail Vsd 4.9 UT at least, 60 um2
xmin2 pre_p inn tail tail sg13_lv_pmos w=120u l=0.5u ng=12 $ W/L 240, tail Vsd 4.9 UT at least, 60 um2

* Each input also sees the in-phase output through the overlap of a dummy of
* half the pair width, which cancels the Miller part of the pair's drain overlap
* at any gain and turns a differential kick from the latch into common mode.
xmneut1 pre_p inp pre_p vdd sg13_lv_pmos w=60u l=0.13u ng=6 $ overlap equals half the pair's, channel off
xmneut2 pre_n inn pre_n vdd sg13_lv_pmos w=60u l=0.13u ng=6 $ overlap equals half the pair's, channel off

* In weak inversion the gain is the load drop over n Ut, so the drop cannot
* shrink without the gain. The outputs sit 0.22 V under the tail at ff, 70 C
* with wcs rppd and node B at 0.65 V. At 1.25 MOhm the pair went into triode
* there and the gain fell to 10.7 dB.
xrload1 pre_n vss vss rppd w=0.65u l=2400u $ 0.95 MOhm, gain 14 at 0.55 uA, 1560 um2 for match
xrload2 pre_p vss vss rppd w=0.65u l=2400u $ 0.95 MOhm, gain 14 at 0.55 uA, 1560 um2 for match

* COUPLING AND CLAMP
* While clampi is high the latch inputs sit at vref and each capacitor stores
* its preamplifier output. The top plates face the latch, so the bottom
* plate's parasitic loads the preamplifier instead.
xccp latp pre_p cap_cmim w=18u l=18u $ 0.49 pF, 18 to 24 times the latch input
xccn latn pre_n cap_cmim w=18u l=18u $ 0.49 pF, 18 to 24 times the latch input
xmclp latp clampi vref vss sg13_lv_nmos w=0.3u l=2u $ long against leakage and charge injection
xmcln latn clampi vref vss sg13_lv_nmos w=0.3u l=2u $ long against leakage and charge injection

* STRONGARM LATCH
xmltail ltail clki vss vss sg13_lv_nmos w=1u l=1u $ long against leakage while idle
xmltailoff ltail en vdd vdd sg13_lv_pmos w=0.3u l=1u $ holds the latch tail at vdd while idle, at vss the input pair leaked 290 nA at ff_hot
xmlin1 dp latp ltail vss sg13_lv_nmos w=8u l=1u ng=4 $ 8 um2, offset under preamplifier gain, small against the coupling capacitor
xmlin2 dn latn ltail vss sg13_lv_nmos w=8u l=1u ng=4 $ 8 um2, offset under preamplifier gain, small against the coupling capacitor
xmlxn1 sa sb dp vss sg13_lv_nmos w=8u l=1u ng=4 $ cross pair, 8 um2 for match
xmlxn2 sb sa dn vss sg13_lv_nmos w=8u l=1u ng=4 $ cross pair, 8 um2 for match
xmlxp1 sa sb vdd vdd sg13_lv_pmos w=8u l=1u ng=4 $ cross pair, 8 um2 for match
xmlxp2 sb sa vdd vdd sg13_lv_pmos w=8u l=1u ng=4 $ cross pair, 8 um2 for match
xmlrs1 sa clki vdd vdd sg13_lv_pmos w=1u l=0.13u $ reset
xmlrs2 sb clki vdd vdd sg13_lv_pmos w=1u l=0.13u $ reset
xmlrd1 dp clki vdd vdd sg13_lv_pmos w=1u l=0.13u $ reset
xmlrd2 dn clki vdd vdd sg13_lv_pmos w=1u l=0.13u $ reset

* SR LATCH
* Inverters keep the loads on sa and sb equal whatever the latch holds. A
* gate of the latch itself loads them by its state, which gave 0.5 mV of
* offset that followed the last decision.
* While idle the nand on sb holds sbi high, which clears out through the nor's
* own input, so the latch has exactly one state. A clear device that fought
* the nor's pull-up left a second one. The dummies copy the nand on sa.
xmsip sai sa vdd vdd sg13_lv_pmos w=0.5u l=0.5u $ logic inverter
xmsipd sai vdd vdd vdd sg13_lv_pmos w=0.5u l=0.5u $ dummy of the nand's enable device, off
xmsind sai vdd sam vss sg13_lv_nmos w=0.3u l=0.5u $ dummy of the nand's enable device, on
xmsin sam sa vss vss sg13_lv_nmos w=0.3u l=0.5u $ logic inverter
xmsjp sbi sb vdd vdd sg13_lv_pmos w=0.5u l=0.5u $ logic nand
xmsjpe sbi en vdd vdd sg13_lv_pmos w=0.5u l=0.5u $ logic nand
xmsjne sbi en sbm vss sg13_lv_nmos w=0.3u l=0.5u $ logic nand, stacked
xmsjn sbm sb vss vss sg13_lv_nmos w=0.3u l=0.5u $ logic nand, stacked
xmsrp1 srm1 sbi vdd vdd sg13_lv_pmos w=1u l=0.5u $ logic nor, stacked
xmsrp2 out outb srm1 vdd sg13_lv_pmos w=1u l=0.5u $ logic nor, stacked
xmsrn1 out sbi vss vss sg13_lv_nmos w=0.3u l=0.5u $ logic nor
xmsrn2 out outb vss vss sg13_lv_nmos w=0.3u l=0.5u $ logic nor
xmsrkeep srm1 enb vss vss sg13_lv_nmos w=0.3u l=0.5u $ holds the stack node at vss while idle
xmsrp3 srm2 sai vdd vdd sg13_lv_pmos w=1u l=0.5u $ logic nor, stacked
xmsrp4 outb out srm2 vdd sg13_lv_pmos w=1u l=0.5u $ logic nor, stacked
xmsrn3 outb sai vss vss sg13_lv_nmos w=0.3u l=0.5u $ logic nor
xmsrn4 outb out vss vss sg13_lv_nmos w=0.3u l=0.5u $ logic nor

* wire-load estimates
cwpre_p pre_p vss 5f
cwpre_n pre_n vss 5f
cwtail tail vss 5f
cwlatp latp vss 3f
cwlatn latn vss 3f
cwvref vref vss 3f
cwclampi clampi vss 3f
cwdp dp vss 2f
cwdn dn vss 2f
cwsa sa vss 3f
cwsb sb vss 3f
cwclki clki vss 5f
cwsai sai vss 2f
cwsbi sbi vss 2f
cwout out vss 2f
cwoutb outb vss 2f
cwpb pb vss 3f
cwnb nb vss 3f
.ends
