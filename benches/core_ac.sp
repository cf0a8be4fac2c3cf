core ac: gyrator band-pass at code 16, fed and loaded by its neighbours in the channel
.include benches/channel_includes.sp
.param load_a=0

* SUPPLY
.param powerup=0 $ 1 ramps the supply from zero
vdd vdd 0 pwl(0 {vdd * (1 - powerup)} 1m {vdd})

* SHUNT
iload 0 shunt dc {load_a} ac 0.1 $ load current plus the 100 mA tone

* BENCH SUPPORT
* Reference, shunt model, code 16 with calibration idle, and the logic input on cmp.
xsupport shunt sensep sensen iref d0 d1 d2 d3 d4 strobe clamp cmp_en cmp vdd bench_support
ven10k en10k 0 0 $ 10 kHz channel off
vss vss 0 0

* CHANNEL TOP
* The channel's own instances at the top level, where the probes of the core's
* inner nets below reach the extracted core. They must match circuits/channel.sp,
* which a test checks. The core then sees its DAC, the idle comparator and the
* wire loads of the channel.
xbuf0 code0 d0 vdd vss sg13g2_buf_1
xbuf1 code1 d1 vdd vss sg13g2_buf_1
xbuf2 code2 d2 vdd vss sg13g2_buf_1
xbuf3 code3 d3 vdd vss sg13g2_buf_1
xbuf4 code4 d4 vdd vss sg13g2_buf_1
xbufs latch strobe vdd vss sg13g2_buf_1
xbufk hold clamp vdd vss sg13g2_buf_1
xbufe enable cmp_en vdd vss sg13g2_buf_1
xbuft en10ki en10k vdd vss sg13g2_buf_1
xdac iref code0 code1 code2 code3 code4 ibc ivcm icmp vdd vss dac
xcore ib ibc ivcm bpp bpn ap an in_ib vcm cma cma cmb cmb vdd vss gyrator
xinput sensep sensen bpp bpn in_ib vcm vdd vss input_ota
xcore10k ib ibc en10ki bpp10k bpn10k ap10k an10k in_ib10k vcm cma10k cma10k cmb10k cmb10k vdd vss gyrator10k
xinput10k sensep sensen bpp10k bpn10k in_ib10k vcm vdd vss input_ota10k
xcmp bpp bpn latch hold enable icmp decision vdd vss comparator
xbufc cmp decision vdd vss sg13g2_buf_1
cwib ib vss 20f
cwibc ibc vss 20f
cwvcm vcm vss 30f
cwicmp icmp vss 20f
cwinib in_ib vss 10f
cwinib10k in_ib10k vss 10f
cwivcm ivcm vss 10f

.control
if $?seeded
else
  source benches/powerup.ngs
  quit
end

save v(vdd) v(vcm) v(bpp) v(bpn) v(shunt) v(xcore.x1.tail) v(xcore.x2.tail) v(xcore.x3.tail) v(xinput.tail) v(xinput.foldp) v(xinput.foldn)
op
let vcm_v = v(vcm)
let vsd1 = v(vdd) - v(xcore.x1.tail)
let vsd2 = v(vdd) - v(xcore.x2.tail)
let vsd3 = v(vdd) - v(xcore.x3.tail)
let vsdi = v(vdd) - v(xinput.tail)
let tail_vsd_min_mv = 1000 * vsd1
if vsd2 * 1000 < tail_vsd_min_mv
  let tail_vsd_min_mv = 1000 * vsd2
end
if vsd3 * 1000 < tail_vsd_min_mv
  let tail_vsd_min_mv = 1000 * vsd3
end
if vsdi * 1000 < tail_vsd_min_mv
  let tail_vsd_min_mv = 1000 * vsdi
end

* input_ota headroom: the lower fold node sets the sink's Vds, the higher one the pair's Vsd
let fold_low = v(xinput.foldp)
let fold_high = v(xinput.foldn)
if v(xinput.foldn) < v(xinput.foldp)
  let fold_low = v(xinput.foldn)
  let fold_high = v(xinput.foldp)
end
let input_sink_vds_mv = 1000 * fold_low
let input_pair_vsd_mv = 1000 * (v(xinput.tail) - fold_high)

ac dec 500 200 5k
let gain = db((v(bpp) - v(bpn)) / v(shunt))
meas ac peak_gain_db max gain
let edge = peak_gain_db - 3
meas ac f_low when gain = edge rise=1
meas ac f_high when gain = edge fall=1
let f0_hz = sqrt(f_low * f_high)
let q = f0_hz / (f_high - f_low)

let vcm_v = op1.vcm_v
let tail_vsd_min_mv = op1.tail_vsd_min_mv
let input_sink_vds_mv = op1.input_sink_vds_mv
let input_pair_vsd_mv = op1.input_pair_vsd_mv
print f0_hz q peak_gain_db vcm_v tail_vsd_min_mv input_sink_vds_mv input_pair_vsd_mv
.endc
.end
