nonexcess start-up after a supply ramp
.include benches/channel_includes.sp

* SUPPLY RAMP AND REFERENCE
vdd vdd 0 pwl(0 0 100u {vdd})
xreference iref reference

* SHUNT, NO TONE
iload 0 shunt dc 0
xshunt shunt sensep sensen shunt_model

* CODE 16, CALIBRATION IDLE
xidle d0 d1 d2 d3 d4 strobe cmp_en vdd idle_logic

xchannel sensep sensen iref d0 d1 d2 d3 d4 strobe cmp_en cmp bpp bpn vdd 0 channel
xlogic logic_in cmp vdd 0 sg13g2_buf_1

.save xchannel.ap xchannel.an bpp bpn xchannel.vcm
.tran 10u 10m 0 20u uic
.meas tran cm_a find par('(v(xchannel.ap) + v(xchannel.an)) / 2 - v(xchannel.vcm)') at=10m
.meas tran cm_b find par('(v(bpp) + v(bpn)) / 2 - v(xchannel.vcm)') at=10m
.meas tran vcm_v find v(xchannel.vcm) at=10m
.meas tran cm_error_mv param='1e3 * max(abs(cm_a), abs(cm_b))'
