nonexcess start-up after a supply ramp
.include benches/channel_includes.sp

* SUPPLY RAMP
vdd vdd 0 pwl(0 0 100u {vdd})

* SHUNT, NO TONE
iload 0 shunt dc 0

* CHANNEL, CODE 16, CALIBRATION IDLE
xfixture shunt bpp bpn vdd fixture

.save xfixture.xchannel.ap xfixture.xchannel.an bpp bpn xfixture.xchannel.vcm
.tran 10u 10m 0 20u uic
.meas tran cm_a find par('(v(xfixture.xchannel.ap) + v(xfixture.xchannel.an)) / 2 - v(xfixture.xchannel.vcm)') at=10m
.meas tran cm_b find par('(v(bpp) + v(bpn)) / 2 - v(xfixture.xchannel.vcm)') at=10m
.meas tran vcm_v find v(xfixture.xchannel.vcm) at=10m
.meas tran cm_error_mv param='1e3 * max(abs(cm_a), abs(cm_b))'
