nonexcess supply power, calibration idle
.include benches/channel_includes.sp

* SUPPLY
vdd vdd 0 {vdd}

* SHUNT
iload 0 shunt dc 0 sin(0 0.1 1k)

* CHANNEL, CODE 16, CALIBRATION IDLE
xfixture shunt bpp bpn vdd fixture

.save i(vdd)
.tran 10u 8m 0 20u
.meas tran supply_a avg i(vdd) from=4m to=8m
.meas tran power_uw param='-supply_a*vdd*1e6'
