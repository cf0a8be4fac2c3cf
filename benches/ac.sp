nonexcess band-pass response at code 16
.include benches/channel_includes.sp
.param load_a=0

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
xreference iref reference

* SHUNT
iload 0 shunt dc {load_a} ac 0.1
xshunt shunt sensep sensen shunt_model

* CODE 16, CALIBRATION IDLE
xidle d0 d1 d2 d3 d4 strobe cmp_en vdd idle_logic

xchannel sensep sensen iref d0 d1 d2 d3 d4 strobe cmp_en cmp bpp bpn vdd 0 channel
xlogic logic_in cmp vdd 0 sg13g2_buf_1

.control
save bpp bpn shunt
ac dec 100 100 10k
let gain = abs((v(bpp) - v(bpn)) / v(shunt))
let phase = 180 / pi * cph((v(bpp) - v(bpn)) / v(shunt))
set wr_singlescale
set wr_vecnames
wrdata ac.txt gain phase
.endc
