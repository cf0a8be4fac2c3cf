core ac: gyrator band-pass at code 16 driven from the shunt model
.include circuits/ota.sp
.include circuits/ota_damp.sp
.include circuits/input_ota.sp
.include circuits/gyrator.sp
.param load_a=0
.param ibias=92n

* SUPPLY AND BIAS
.param powerup=0 $ 1 ramps the supply from zero
vdd vdd 0 pwl(0 {vdd * (1 - powerup)} 1m {vdd})
vss vss 0 0
iib vdd ib {ibias} $ DAC at code 16
iivcm vdd ivcm 4n

* SHUNT MODEL
iload 0 shunt dc {load_a} ac 0.1 $ load current plus the 100 mA tone
rshunt shunt 0 10m
rsp shunt sensep 100
rsn 0 sensen 100
csp sensep 0 10p
csn sensen 0 10p

* CORE
xin sensep sensen bpp bpn in_ib vcm vdd vss input_ota
xcore ib ivcm bpp bpn ap an in_ib vcm cma cma cmb cmb vdd vss gyrator

* COMPARATOR INPUT ESTIMATE
ccmpp bpp 0 0.3p
ccmpn bpn 0 0.3p

.control
if $?seeded
else
  source benches/powerup.ngs
  quit
end

save v(vdd) v(vcm) v(bpp) v(bpn) v(shunt) v(xcore.x1.tail) v(xcore.x2.tail) v(xcore.x3.tail) v(xin.tail) v(xin.foldp) v(xin.foldn)
op
let vcm_v = v(vcm)
let vsd1 = v(vdd) - v(xcore.x1.tail)
let vsd2 = v(vdd) - v(xcore.x2.tail)
let vsd3 = v(vdd) - v(xcore.x3.tail)
let vsdi = v(vdd) - v(xin.tail)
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
let fold_low = v(xin.foldp)
let fold_high = v(xin.foldn)
if v(xin.foldn) < v(xin.foldp)
  let fold_low = v(xin.foldn)
  let fold_high = v(xin.foldp)
end
let input_sink_vds_mv = 1000 * fold_low
let input_pair_vsd_mv = 1000 * (v(xin.tail) - fold_high)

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
