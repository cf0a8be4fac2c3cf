ota gain 10k: the 10 kHz OTAs at their tails in the core, each on its node capacitance
.include circuits/ota10k.sp
.include circuits/ota_damp10k.sp
.include circuits/input_ota10k.sp

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* COMMON-MODE REFERENCE
* Same devices as the 1 kHz core's vcm generator, which the 10 kHz core shares.
iivcm vdd ivcm 4n
xmvd_1 ivcm ivcm vss vss sg13_lv_nmos w=0.15u l=100u
xmvd_2 ivcm ivcm vss vss sg13_lv_nmos w=0.15u l=100u
xmvs_1 vcm ivcm vss vss sg13_lv_nmos w=0.15u l=100u
xmvs_2 vcm ivcm vss vss sg13_lv_nmos w=0.15u l=100u
xmvp vcm vcm vtail vtail sg13_lv_pmos w=6u l=4u
xmvt vtail vcm vdd vdd sg13_lv_pmos w=0.3u l=20u

* INPUTS
* The loop OTAs' inputs sit at vcm and input_ota10k's at the shunt, near ground.
* The loop OTAs' inputs and shorted outputs sit on a buffered copy of vcm, because
* the shorted outputs' common-mode current moved the 4 nA generator by 130 mV.
evcm vcmb 0 vcm 0 1
vinp inp vcmb dc 0 ac 0.5
vinn inn vcmb dc 0 ac 0.5 180
vsensep sensep 0 dc 0 ac 0.5
vsensen sensen 0 dc 0 ac 0.5 180

* GM1, 12 UNITS, OPEN ON NODE A
ib1o ib1o vss 24n
x1open inp inn ap1 an1 ib1o vcm cm1 cm1 vdd vss ota10k
xc1f1 ap1 an1 cap_cmim w=41.86u l=41.86u
xc1f2 an1 ap1 cap_cmim w=41.86u l=41.86u
xc1gp ap1 vss cap_cmim w=25u l=25u
xc1gn an1 vss cap_cmim w=25u l=25u

* GM2, 48 UNITS, OPEN ON NODE B
ib2o ib2o vss 96n
x2open inp inn bp2 bn2 ib2o vcm cm2 cm2 vdd vss ota10k
xc2f1 bp2 bn2 cap_cmim w=41.86u l=41.86u
xc2f2 bn2 bp2 cap_cmim w=41.86u l=41.86u
xc2gp bp2 vss cap_cmim w=25u l=25u
xc2gn bn2 vss cap_cmim w=25u l=25u

* GM3 AND INPUT_OTA10K, OPEN ON NODE B
* Neither has a common-mode loop of its own, because gm2's holds node B. Here an
* ideal loop sets each output pair's common mode to vcm and adds no differential
* conductance.
ib3o ib3o vss 6n
x3open inp inn bp3 bn3 ib3o vcm vdd vss ota_damp10k
xc3f1 bp3 bn3 cap_cmim w=41.86u l=41.86u
xc3f2 bn3 bp3 cap_cmim w=41.86u l=41.86u
xc3gp bp3 vss cap_cmim w=25u l=25u
xc3gn bn3 vss cap_cmim w=25u l=25u
bcm3 cm3 0 v = (v(bp3) + v(bn3)) / 2
gcm3p bp3 0 cm3 vcm 1u
gcm3n bn3 0 cm3 vcm 1u

ibino ibino vss 60n
xinopen sensep sensen bpin bnin ibino vcm vdd vss input_ota10k
xcinf1 bpin bnin cap_cmim w=41.86u l=41.86u
xcinf2 bnin bpin cap_cmim w=41.86u l=41.86u
xcingp bpin vss cap_cmim w=25u l=25u
xcingn bnin vss cap_cmim w=25u l=25u
bcmin cmin 0 v = (v(bpin) + v(bnin)) / 2
gcminp bpin 0 cmin vcm 1u
gcminn bnin 0 cmin vcm 1u

* GM1 AND GM2 SHORTED FOR GM
ib1s ib1s vss 24n
x1short inp inn s1p s1n ib1s vcm cms1 cms1 vdd vss ota10k
vs1p s1p vcmb dc 0
vs1n s1n vcmb dc 0
ib2s ib2s vss 96n
x2short inp inn s2p s2n ib2s vcm cms2 cms2 vdd vss ota10k
vs2p s2p vcmb dc 0
vs2n s2n vcmb dc 0

.control
save v(ap1) v(an1) v(bp2) v(bn2) v(bp3) v(bn3) v(bpin) v(bnin) i(vs1p) i(vs1n) i(vs2p) i(vs2n)
ac dec 50 1m 100meg

let gain1 = db(v(ap1) - v(an1))
let gain2 = db(v(bp2) - v(bn2))
let gain3 = db(v(bp3) - v(bn3))
let gainin = db(v(bpin) - v(bnin))
meas ac dc_gain_gm1_db find gain1 at=1m
meas ac dc_gain_gm2_db find gain2 at=1m
meas ac dc_gain_gm3_db find gain3 at=1m
meas ac dc_gain_gin_db find gainin at=1m
let gains = vector(4)
let gains[0] = dc_gain_gm1_db
let gains[1] = dc_gain_gm2_db
let gains[2] = dc_gain_gm3_db
let gains[3] = dc_gain_gin_db
let dc_gain_min_db = vecmin(gains)

* Gm counts the current of one output against the differential input.
let gm1_ph = 180 / pi * cph((i(vs1p) - i(vs1n)) / 2)
let gm2_ph = 180 / pi * cph((i(vs2p) - i(vs2n)) / 2)
meas ac pole1_hz when gm1_ph = -45
meas ac pole2_hz when gm2_ph = -45
let pole1_khz = pole1_hz / 1000
let pole2_khz = pole2_hz / 1000
print dc_gain_gm1_db dc_gain_gm2_db dc_gain_gm3_db dc_gain_gin_db dc_gain_min_db pole1_khz pole2_khz
.endc
.end
