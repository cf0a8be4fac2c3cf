nonexcess input-referred noise, 900 to 1100 Hz
.include benches/channel_includes.sp

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
xreference iref reference

* SHUNT
iload 0 shunt dc 0 ac 0.1
xshunt shunt sensep sensen shunt_model

* CODE 16, CALIBRATION IDLE
xidle d0 d1 d2 d3 d4 strobe cmp_en vdd idle_logic

xchannel sensep sensen iref d0 d1 d2 d3 d4 strobe cmp_en cmp bpp bpn vdd 0 channel
xlogic logic_in cmp vdd 0 sg13g2_buf_1

.control

noise v(bpp, bpn) iload dec 200 900 1100
setplot noise2
* the input source is the shunt current, so 10 mOhm turns it into volts
let in_uvrms = inoise_total * 10m * 1e6
let out_uvrms = onoise_total * 1e6
print in_uvrms out_uvrms
.endc
