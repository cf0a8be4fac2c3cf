ota gain: loop OTA at gm1's 8 nA tail with its common-mode loop closed
.include circuits/ota.sp

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
iibo ibo vss 8n $ four bank units sink the tail current out of ib
iibs ibs vss 8n

* COMMON-MODE REFERENCE
* Same devices as the core's vcm generator, so the pair sees its own input common mode.
iivcm vdd ivcm 4n
xmvd_1 ivcm ivcm vss vss sg13_lv_nmos w=0.15u l=100u
xmvd_2 ivcm ivcm vss vss sg13_lv_nmos w=0.15u l=100u
xmvs_1 vcm ivcm vss vss sg13_lv_nmos w=0.15u l=100u
xmvs_2 vcm ivcm vss vss sg13_lv_nmos w=0.15u l=100u
xmvp vcm vcm vtail vtail sg13_lv_pmos w=6u l=4u
xmvt vtail vcm vdd vdd sg13_lv_pmos w=0.3u l=20u

* INPUT
* The inputs and the shorted outputs sit on a buffered copy of vcm. Held on vcm
* itself, the shorted outputs' common-mode current went into the 4 nA generator and
* moved vcm by up to 130 mV at ff_hot.
evcm vcmb 0 vcm 0 1
vinp inp vcmb dc 0 ac 0.5
vinn inn vcmb dc 0 ac 0.5 180

* OPEN OUTPUT ON NODE A CAPACITANCE
xopen inp inn outp outn ibo vcm cmopen cmopen vdd vss ota
xcf1 outp outn cap_cmim w=77.75u l=77.75u $ node A capacitors of the core
xcf2 outn outp cap_cmim w=77.75u l=77.75u
xcgp outp vss cap_cmim w=44.72u l=44.72u
xcgn outn vss cap_cmim w=44.72u l=44.72u

* SHORTED OUTPUT FOR GM
xshort inp inn shortp shortn ibs vcm cmshort cmshort vdd vss ota
vshp shortp vcmb dc 0
vshn shortn vcmb dc 0

.control
save v(outp) v(outn) i(vshp) i(vshn)
ac dec 50 1m 100meg

* Gm counts the current of one output against the differential input.
let gm_vec = (i(vshp) - i(vshn)) / 2
let gm_ph = 180 / pi * cph(gm_vec)
let gain_vec = v(outp) - v(outn)
let gain_db = db(gain_vec)
let gain_ph = 180 / pi * cph(gain_vec)
meas ac dc_gain_db find gain_db at=1m
meas ac gm_s find gm_vec at=1m
meas ac pole_hz when gm_ph = -45
meas ac phase_1k find gain_ph at=1k
let gm_ns = 1e9 * abs(gm_s)
let gout_ns = gm_ns / 10^(dc_gain_db / 20)
let pole_khz = pole_hz / 1000
* Excess phase: lag beyond the ideal integrator's -90 degrees, positive for lag
let phase_1k_deg = -90 - phase_1k
print dc_gain_db gm_ns gout_ns pole_khz phase_1k_deg
.endc
.end
