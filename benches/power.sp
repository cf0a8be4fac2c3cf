nonexcess supply power, calibration idle
.include benches/channel_includes.sp

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
xreference iref reference

* SHUNT
iload 0 shunt dc 0 sin(0 0.1 1k)
xshunt shunt sensep sensen shunt_model

* CODE 16, CALIBRATION IDLE
xidle d0 d1 d2 d3 d4 strobe cmp_en vdd idle_logic

xchannel sensep sensen iref d0 d1 d2 d3 d4 strobe cmp_en cmp bpp bpn vdd 0 channel
xlogic logic_in cmp vdd 0 sg13g2_buf_1

.save i(vdd)
.tran 10u 8m 0 20u
.meas tran supply_a avg i(vdd) from=4m to=8m
.meas tran power_uw param='-supply_a*vdd*1e6'
