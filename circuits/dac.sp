.subckt dac iref d0 d1 d2 d3 d4 ib ivcm icmp vdd vss

* REFERENCE DIODE
xmsref sref vss vdd vdd sg13_lv_pmos w=3.75u l=2u ng=25 $ always-on copy of the branch switch
xmref1 iref iref sref vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmref2 iref iref sref vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmref3 iref iref sref vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmref4 iref iref sref vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmref5 iref iref sref vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmref6 iref iref sref vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmref7 iref iref sref vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmref8 iref iref sref vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmref9 iref iref sref vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmref10 iref iref sref vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmref11 iref iref sref vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmref12 iref iref sref vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmref13 iref iref sref vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmref14 iref iref sref vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmref15 iref iref sref vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmref16 iref iref sref vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmref17 iref iref sref vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmref18 iref iref sref vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmref19 iref iref sref vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmref20 iref iref sref vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmref21 iref iref sref vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmref22 iref iref sref vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmref23 iref iref sref vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmref24 iref iref sref vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmref25 iref iref sref vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match

* FIXED 30 UNITS ON IB
xmsbase sbase vss vdd vdd sg13_lv_pmos w=4.5u l=2u ng=30 $ always-on copy of the branch switch
xmbase1 ib iref sbase vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbase2 ib iref sbase vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbase3 ib iref sbase vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbase4 ib iref sbase vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbase5 ib iref sbase vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbase6 ib iref sbase vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbase7 ib iref sbase vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbase8 ib iref sbase vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbase9 ib iref sbase vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbase10 ib iref sbase vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbase11 ib iref sbase vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbase12 ib iref sbase vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbase13 ib iref sbase vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbase14 ib iref sbase vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbase15 ib iref sbase vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbase16 ib iref sbase vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbase17 ib iref sbase vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbase18 ib iref sbase vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbase19 ib iref sbase vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbase20 ib iref sbase vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbase21 ib iref sbase vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbase22 ib iref sbase vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbase23 ib iref sbase vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbase24 ib iref sbase vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbase25 ib iref sbase vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbase26 ib iref sbase vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbase27 ib iref sbase vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbase28 ib iref sbase vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbase29 ib iref sbase vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbase30 ib iref sbase vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match

* BIT 0, 1 UNIT
xmsw0 s0 g0 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 $ a finger per unit for equal drop, long L against off leakage
xmbit0_1 ib iref s0 vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match

* BIT 1, 2 UNITS
xmsw1 s1 g1 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=2 $ a finger per unit for equal drop, long L against off leakage
xmbit1_1 ib iref s1 vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbit1_2 ib iref s1 vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match

* BIT 2, 4 UNITS
xmsw2 s2 g2 vdd vdd sg13_lv_pmos w=0.6u l=2u ng=4 $ a finger per unit for equal drop, long L against off leakage
xmbit2_1 ib iref s2 vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbit2_2 ib iref s2 vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbit2_3 ib iref s2 vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbit2_4 ib iref s2 vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match

* BIT 3, 8 UNITS
xmsw3 s3 g3 vdd vdd sg13_lv_pmos w=1.2u l=2u ng=8 $ a finger per unit for equal drop, long L against off leakage
xmbit3_1 ib iref s3 vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbit3_2 ib iref s3 vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbit3_3 ib iref s3 vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbit3_4 ib iref s3 vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbit3_5 ib iref s3 vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbit3_6 ib iref s3 vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbit3_7 ib iref s3 vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbit3_8 ib iref s3 vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match

* BIT 4, 16 UNITS
xmsw4 s4 g4 vdd vdd sg13_lv_pmos w=2.4u l=2u ng=16 $ a finger per unit for equal drop, long L against off leakage
xmbit4_1 ib iref s4 vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbit4_2 ib iref s4 vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbit4_3 ib iref s4 vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbit4_4 ib iref s4 vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbit4_5 ib iref s4 vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbit4_6 ib iref s4 vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbit4_7 ib iref s4 vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbit4_8 ib iref s4 vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbit4_9 ib iref s4 vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbit4_10 ib iref s4 vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbit4_11 ib iref s4 vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbit4_12 ib iref s4 vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbit4_13 ib iref s4 vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbit4_14 ib iref s4 vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbit4_15 ib iref s4 vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmbit4_16 ib iref s4 vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match

* VCM REPLICA BIAS
xmsvcm svcm vss vdd vdd sg13_lv_pmos w=0.3u l=2u ng=2 $ always-on copy of the branch switch
xmvcm1 ivcm iref svcm vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmvcm2 ivcm iref svcm vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match

* COMPARATOR BIAS
xmscmp scmp vss vdd vdd sg13_lv_pmos w=3.75u l=2u ng=25 $ always-on copy of the branch switch
xmcmp1 icmp iref scmp vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmcmp2 icmp iref scmp vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmcmp3 icmp iref scmp vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmcmp4 icmp iref scmp vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmcmp5 icmp iref scmp vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmcmp6 icmp iref scmp vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmcmp7 icmp iref scmp vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmcmp8 icmp iref scmp vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmcmp9 icmp iref scmp vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmcmp10 icmp iref scmp vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmcmp11 icmp iref scmp vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmcmp12 icmp iref scmp vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmcmp13 icmp iref scmp vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmcmp14 icmp iref scmp vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmcmp15 icmp iref scmp vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmcmp16 icmp iref scmp vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmcmp17 icmp iref scmp vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmcmp18 icmp iref scmp vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmcmp19 icmp iref scmp vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmcmp20 icmp iref scmp vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmcmp21 icmp iref scmp vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmcmp22 icmp iref scmp vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmcmp23 icmp iref scmp vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmcmp24 icmp iref scmp vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match
xmcmp25 icmp iref scmp vdd sg13_lv_pmos w=5u l=20u $ unit, 100 um2 for 0.6% match

* SWITCH DRIVERS
xmpinv0 g0 d0 vdd vdd sg13_lv_pmos w=0.15u l=1u $ static, long L against leakage
xmninv0 g0 d0 vss vss sg13_lv_nmos w=0.15u l=0.13u $ halo makes minimum L the least leaky
xmpinv1 g1 d1 vdd vdd sg13_lv_pmos w=0.15u l=1u $ static, long L against leakage
xmninv1 g1 d1 vss vss sg13_lv_nmos w=0.15u l=0.13u $ halo makes minimum L the least leaky
xmpinv2 g2 d2 vdd vdd sg13_lv_pmos w=0.15u l=1u $ static, long L against leakage
xmninv2 g2 d2 vss vss sg13_lv_nmos w=0.15u l=0.13u $ halo makes minimum L the least leaky
xmpinv3 g3 d3 vdd vdd sg13_lv_pmos w=0.15u l=1u $ static, long L against leakage
xmninv3 g3 d3 vss vss sg13_lv_nmos w=0.15u l=0.13u $ halo makes minimum L the least leaky
xmpinv4 g4 d4 vdd vdd sg13_lv_pmos w=0.15u l=1u $ static, long L against leakage
xmninv4 g4 d4 vss vss sg13_lv_nmos w=0.15u l=0.13u $ halo makes minimum L the least leaky

* WIRE LOAD ESTIMATES
cwiref iref vss 30f $ gate line across 113 units
cwsref sref vss 3f
cwsbase sbase vss 3f
cws0 s0 vss 3f
cws1 s1 vss 3f
cws2 s2 vss 3f
cws3 s3 vss 3f
cws4 s4 vss 3f
cwsvcm svcm vss 3f
cwscmp scmp vss 3f
cwg0 g0 vss 3f
cwg1 g1 vss 3f
cwg2 g2 vss 3f
cwg3 g3 vss 3f
cwg4 g4 vss 3f

.ends dac
