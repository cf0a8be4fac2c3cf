nonexcess start-up of both channels after a supply ramp
.include benches/channel_includes.sp

* SUPPLY RAMP
vdd vdd 0 pwl(0 0 100u {vdd})

* SHUNT, NO TONE
iload 0 shunt dc 0

* CHANNEL, CODE 16, CALIBRATION IDLE, BOTH CHANNELS ON
xfixture shunt en10k bpp bpn bpp10k bpn10k vdd fixture_both
ven10k en10k vdd 0

.save xfixture.xchannel.ap xfixture.xchannel.an bpp bpn xfixture.xchannel.vcm
.save xfixture.xchannel.ap10k xfixture.xchannel.an10k bpp10k bpn10k
.tran 10u 10m 0 20u uic
.meas tran cm_a find par('(v(xfixture.xchannel.ap) + v(xfixture.xchannel.an)) / 2 - v(xfixture.xchannel.vcm)') at=10m
.meas tran cm_b find par('(v(bpp) + v(bpn)) / 2 - v(xfixture.xchannel.vcm)') at=10m
.meas tran vcm_v find v(xfixture.xchannel.vcm) at=10m
.meas tran cm_a10k find par('(v(xfixture.xchannel.ap10k) + v(xfixture.xchannel.an10k)) / 2 - v(xfixture.xchannel.vcm)') at=10m
.meas tran cm_b10k find par('(v(bpp10k) + v(bpn10k)) / 2 - v(xfixture.xchannel.vcm)') at=10m
.meas tran cm_error_mv param='1e3 * max(abs(cm_a), abs(cm_b))'
.meas tran cm_error_10k_mv param='1e3 * max(abs(cm_a10k), abs(cm_b10k))'
