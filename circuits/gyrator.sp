.subckt gyrator ib ivcm bpp bpn ap an in_ib vcm vdd vss

* MIRROR BANK
* 46 diode units take the DAC current, 2 nA each at code 16. Every unit is its own instance
* so that each draws its own mismatch.
xmd01 ib ib vss vss sg13_lv_nmos w=0.15u l=100u $ long and narrow so the diode Vgs stays above 3 UT at ff_hot
xmd02 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd03 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd04 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd05 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd06 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd07 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd08 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd09 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd10 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd11 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd12 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd13 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd14 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd15 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd16 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd17 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd18 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd19 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd20 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd21 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd22 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd23 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd24 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd25 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd26 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd27 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd28 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd29 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd30 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd31 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd32 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd33 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd34 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd35 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd36 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd37 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd38 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd39 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd40 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd41 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd42 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd43 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd44 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd45 ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmd46 ib ib vss vss sg13_lv_nmos w=0.15u l=100u

* gm1, 4 units
xma01 ib1 ib vss vss sg13_lv_nmos w=0.15u l=100u
xma02 ib1 ib vss vss sg13_lv_nmos w=0.15u l=100u
xma03 ib1 ib vss vss sg13_lv_nmos w=0.15u l=100u
xma04 ib1 ib vss vss sg13_lv_nmos w=0.15u l=100u

* gm2, 16 units
xmb01 ib2 ib vss vss sg13_lv_nmos w=0.15u l=100u
xmb02 ib2 ib vss vss sg13_lv_nmos w=0.15u l=100u
xmb03 ib2 ib vss vss sg13_lv_nmos w=0.15u l=100u
xmb04 ib2 ib vss vss sg13_lv_nmos w=0.15u l=100u
xmb05 ib2 ib vss vss sg13_lv_nmos w=0.15u l=100u
xmb06 ib2 ib vss vss sg13_lv_nmos w=0.15u l=100u
xmb07 ib2 ib vss vss sg13_lv_nmos w=0.15u l=100u
xmb08 ib2 ib vss vss sg13_lv_nmos w=0.15u l=100u
xmb09 ib2 ib vss vss sg13_lv_nmos w=0.15u l=100u
xmb10 ib2 ib vss vss sg13_lv_nmos w=0.15u l=100u
xmb11 ib2 ib vss vss sg13_lv_nmos w=0.15u l=100u
xmb12 ib2 ib vss vss sg13_lv_nmos w=0.15u l=100u
xmb13 ib2 ib vss vss sg13_lv_nmos w=0.15u l=100u
xmb14 ib2 ib vss vss sg13_lv_nmos w=0.15u l=100u
xmb15 ib2 ib vss vss sg13_lv_nmos w=0.15u l=100u
xmb16 ib2 ib vss vss sg13_lv_nmos w=0.15u l=100u

* gm3, 1 unit
xmc01 ib3 ib vss vss sg13_lv_nmos w=0.15u l=100u

* input_ota, 10 units
xmi01 in_ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmi02 in_ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmi03 in_ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmi04 in_ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmi05 in_ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmi06 in_ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmi07 in_ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmi08 in_ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmi09 in_ib ib vss vss sg13_lv_nmos w=0.15u l=100u
xmi10 in_ib ib vss vss sg13_lv_nmos w=0.15u l=100u

* COMMON-MODE REFERENCE
* vcm sits one pair Vsg and one tail Vsd below vdd. The tail replica shares the pair
* replica's gate, and their size ratio sets its Vsd near 6 UT at every corner.
xmvd ivcm ivcm vss vss sg13_lv_nmos w=0.3u l=100u ng=2 $ two bank units, 4 nA
xmvs vcm ivcm vss vss sg13_lv_nmos w=0.3u l=100u ng=2 $ two bank units, 4 nA
xmvp vcm vcm vtail vtail sg13_lv_pmos w=6u l=4u $ gm2 pair density at 4 nA
xmvt vtail vcm vdd vdd sg13_lv_pmos w=0.3u l=20u $ weak device, sets the tail headroom
cwv vtail vss 1f

* LOOP OTAS
x1 bpp bpn ap an ib1 vcm vdd vss ota
x2 ap an bpn bpp ib2 vcm vdd vss ota
x3 bpp bpn bpn bpp ib3 vcm vdd vss ota_damp

* NODE A
xcaf1 ap an cap_cmim w=77.75u l=77.75u $ half of the floating part
xcaf2 an ap cap_cmim w=77.75u l=77.75u $ other half, plates swapped for symmetry
xcagp ap vss cap_cmim w=44.72u l=44.72u $ grounded part, common-mode pole
xcagn an vss cap_cmim w=44.72u l=44.72u $ grounded part, common-mode pole

* NODE B
xcbf1 bpp bpn cap_cmim w=77.75u l=77.75u $ half of the floating part
xcbf2 bpn bpp cap_cmim w=77.75u l=77.75u $ other half, plates swapped for symmetry
xcbgp bpp vss cap_cmim w=44.72u l=44.72u $ grounded part, common-mode pole
xcbgn bpn vss cap_cmim w=44.72u l=44.72u $ grounded part, common-mode pole

* WIRE LOADS (ESTIMATES)
cwap ap vss 5f
cwan an vss 5f
cwbp bpp vss 5f
cwbn bpn vss 5f
.ends gyrator
