comparator block bench
.include benches/channel_includes.sp

* The latch nodes hold only a few fC, under the default chgtol, so a time step
* could flip a held latch without failing the truncation check.
.option chgtol=1e-16

* SUPPLIES
.param powerup=0 $ 1 ramps the supply from zero
.param shift={10 * powerup} $ no control edge while it powers up
vdd vdd 0 pwl(0 {vdd * (1 - powerup)} {1m + 1m * powerup} {vdd}) $ 2 ms ramp in the seed; at 1 ms the seed stopped at ss_cold
vss vss 0 0
vsupply vdd vddcmp 0 $ probe, comparator supply current
btemp celsius 0 v=temper $ the run's temperature, for UT

* REFERENCE, DAC AND CORE AT CODE 16
* The core's vcm replica gives the comparator node B's common mode at each corner.
xsupport shunt sensep sensen iref d0 d1 d2 d3 d4 strobe clamp_idle cmp_en cmp vdd bench_support
xbuf0 code0 d0 vdd vss sg13g2_buf_1
xbuf1 code1 d1 vdd vss sg13g2_buf_1
xbuf2 code2 d2 vdd vss sg13g2_buf_1
xbuf3 code3 d3 vdd vss sg13g2_buf_1
xbuf4 code4 d4 vdd vss sg13g2_buf_1
xdac iref code0 code1 code2 code3 code4 ibc ivcm icmp vdd vss dac
xcore ib ibc ivcm bpp bpn ap an in_ib vcm cma cma cmb cmb vdd vss gyrator
xinput sensep sensen bpp bpn in_ib vcm vdd vss input_ota
cwib ib vss 20f
cwibc ibc vss 20f
cwvcm vcm vss 30f
cwicmp icmp vss 20f
cwinib in_ib vss 10f
cwivcm ivcm vss 10f
vbias icmp ibcmp 0 $ probe, bias current

* NODE B MODEL
* Half the differential input sits on each of vpos and vneg. Each read holds a
* DC level and steps between the fall of clamp and the strobe. Read 0 holds
* zero and gives the hold drift, reads 1 to 4 sit on +5 mV and reads 5 to 9 on
* -5 mV. The steps are +1, -1, +0.3, -0.3, -1, +1, -0.3 and +0.3 mV in reads 1
* to 8, and +1 mV in read 9 with en low. The operating point sees zero, so the
* two sides of the coupling .ac stay symmetric.
.param t1=1.5m
.param period=2m
.param settle=10u
.param back=20u
.csparam t1={t1}
.csparam period={period}
vpos srcp vcm ac 0.5 pwl(0 0 {shift + t1 + 0.5m + back} 0 {shift + t1 + 0.5m + back + 1u} 2.5m
+ {shift + t1 + 1 * period + settle} 2.5m {shift + t1 + 1 * period + settle + 1u} 3m
+ {shift + t1 + 1 * period + 0.5m + back} 3m {shift + t1 + 1 * period + 0.5m + back + 1u} 2.5m
+ {shift + t1 + 2 * period + settle} 2.5m {shift + t1 + 2 * period + settle + 1u} 2m
+ {shift + t1 + 2 * period + 0.5m + back} 2m {shift + t1 + 2 * period + 0.5m + back + 1u} 2.5m
+ {shift + t1 + 3 * period + settle} 2.5m {shift + t1 + 3 * period + settle + 1u} 2.65m
+ {shift + t1 + 3 * period + 0.5m + back} 2.65m {shift + t1 + 3 * period + 0.5m + back + 1u} 2.5m
+ {shift + t1 + 4 * period + settle} 2.5m {shift + t1 + 4 * period + settle + 1u} 2.35m
+ {shift + t1 + 4 * period + 0.5m + back} 2.35m {shift + t1 + 4 * period + 0.5m + back + 1u} -2.5m
+ {shift + t1 + 5 * period + settle} -2.5m {shift + t1 + 5 * period + settle + 1u} -3m
+ {shift + t1 + 5 * period + 0.5m + back} -3m {shift + t1 + 5 * period + 0.5m + back + 1u} -2.5m
+ {shift + t1 + 6 * period + settle} -2.5m {shift + t1 + 6 * period + settle + 1u} -2m
+ {shift + t1 + 6 * period + 0.5m + back} -2m {shift + t1 + 6 * period + 0.5m + back + 1u} -2.5m
+ {shift + t1 + 7 * period + settle} -2.5m {shift + t1 + 7 * period + settle + 1u} -2.65m
+ {shift + t1 + 7 * period + 0.5m + back} -2.65m {shift + t1 + 7 * period + 0.5m + back + 1u} -2.5m
+ {shift + t1 + 8 * period + settle} -2.5m {shift + t1 + 8 * period + settle + 1u} -2.35m
+ {shift + t1 + 8 * period + 0.5m + back} -2.35m {shift + t1 + 8 * period + 0.5m + back + 1u} -2.5m
+ {shift + t1 + 9 * period + settle} -2.5m {shift + t1 + 9 * period + settle + 1u} -2m)
rsrcp srcp inpm 10meg
rsrcn srcn innm 10meg
ecopy vcm srcn srcp vcm 1 $ vneg mirrors vpos
cnodeb inpm innm 15p
cnodep inpm 0 5p
cnoden innm 0 5p
vprobep inpm inp 0 $ probe, input current
vproben innm inn 0 $ probe, input current

* CONTROL BUFFERS
* clamp falls at each read's first edge and rises as the strobe falls, 0.5 ms
* plus 15.6 us later. en falls in 20 ns like a logic output, between reads 8 and 9.
* en and clamp are written from vdd, so they follow the supply while it ramps.
ven enin vdd pwl(0 0 {shift + t1 + 8 * period + 1.1m} 0 {shift + t1 + 8 * period + 1.1m + 20n} {-vdd})
vclamp clampin vdd pulse(0 {-vdd} {shift + t1} 20n 20n {0.5m + 15.6u} {period})
vclk clkin 0 pulse(0 {vdd} {shift + t1 + 0.5m} 20n 20n 15.6u {period})
xbufen en enin vdd vss sg13g2_buf_1
xbufclamp clamp clampin vdd vss sg13g2_buf_1
xbufclk clk clkin vdd vss sg13g2_buf_1

* DEVICE UNDER TEST
xcmp inp inn clk clamp en ibcmp out vddcmp vss comparator
xbufout cmp out vdd vss sg13g2_buf_1

.control
if $?seeded
else
  source benches/powerup.ngs
  quit
end

* TAIL HEADROOM
save vdd vcm inp inn celsius xcmp.tail
op
let boltzmann = 1.380649e-23
let charge = 1.602176634e-19
let ut = boltzmann * (v(celsius) + 273.15) / charge
let tail_vsd_mv = (v(vdd) - v(xcmp.tail)) * 1e3
let tail_vsd_ut = tail_vsd_mv / 1e3 / ut
let vcm_v = v(vcm)
print vcm_v tail_vsd_mv tail_vsd_ut

* PREAMPLIFIER
save inp inn xcmp.pre_p xcmp.pre_n xcmp.latp xcmp.latn vprobep#branch vproben#branch
ac dec 40 10 10meg
let h = (v(xcmp.pre_p) - v(xcmp.pre_n)) / (v(inp) - v(inn))
let hdb = db(h)
let hrel = hdb - hdb[0]
let hph = cph(h) * 180 / pi
let yin = (vprobep#branch - vproben#branch) / (v(inp) - v(inn))
let cin = imag(yin) / (2 * pi * frequency)
meas ac gain_low find hdb at=10
meas ac f3db when hrel=-3
meas ac ph1k find hph at=1k
meas ac cin1k find cin at=1k
let gain_db = gain_low
let bw_khz = f3db / 1e3
let phase_1k_deg = -ph1k
let input_cap_pf = cin1k * 1e12
print gain_db bw_khz phase_1k_deg input_cap_pf

* COUPLING
* With clamp high the switch conductance sits in the imaginary part of
* pre/lat and the real part is (Cc + Cin) / Cc, so the divider needs no
* operating point with floating latch inputs. A DC input at the operating
* point turns a little of the signal into common mode, which the clamped
* side does not attenuate, and spoils each side's figure.
let divider_p = 1 / real(v(xcmp.pre_p) / v(xcmp.latp))
let divider_n = 1 / real(v(xcmp.pre_n) / v(xcmp.latn))
let divider = 1 / real((v(xcmp.pre_p) - v(xcmp.pre_n)) / (v(xcmp.latp) - v(xcmp.latn)))
meas ac divider_p10k find divider_p at=10k
meas ac divider_n10k find divider_n at=10k
meas ac divider10k find divider at=10k
let ratio_p = divider_p10k / (1 - divider_p10k)
let ratio_n = divider_n10k / (1 - divider_n10k)
let coupling_ratio = ratio_p
if ratio_n < ratio_p
  let coupling_ratio = ratio_n
end
let latch_gain = 10 ^ (gain_db / 20) * divider10k
print coupling_ratio

* DECISIONS
save clk clamp en out vdd vsupply#branch vbias#branch xcmp.latp xcmp.latn inp inn
* A 5 us step limit let the time step collapse at the strobe of read 6 at tt
* and 70 C; 2 us passes there.
tran 1u 20.2m 0 2u
let half = v(vdd)[0] / 2
let high = 0.9 * v(vdd)[0]
let t2read6 = t1 + 6 * period + 0.4e-3
meas tran decide trig v(clk) val=$&half rise=1 td=$&t2read6 targ v(out) val=$&high rise=1 td=$&t2read6
let decide_ns = decide * 1e9

let supply = vsupply#branch + vbias#branch
let on_from = t1 + 8 * period + 50e-6
let on_to = t1 + 8 * period + 0.45e-3
let off_from = t1 + 8 * period + 1.5e-3
let off_to = t1 + 9 * period + 0.4e-3
meas tran ion avg supply from=$&on_from to=$&on_to
meas tran ioff avg supply from=$&off_from to=$&off_to
let i_on_na = ion * 1e9
let i_off_na = ioff * 1e9
print decide_ns i_on_na i_off_na

* Read 0 holds a constant input, so the latch side's difference moves only by leakage.
let hold_from = t1 + 20e-6
let hold_to = t1 + 0.499e-3
let held = v(xcmp.latp) - v(xcmp.latn)
meas tran held_start find held at=$&hold_from
meas tran held_end find held at=$&hold_to
let hold_drift_mv = (held_end - held_start) / ac1.latch_gain * 1e3
print hold_drift_mv

* one sample after every strobe, on the 1 us grid of the transient
linearize out vdd
let threshold = v(vdd)[0] / 2
compose expect values 1 0 1 0 0 1 0 1 0
let errors = 0
let k = 0
while k < 9
  let index = floor((t1 + (k + 1) * period + 0.6e-3) * 1e6 + 0.5)
  let got = v(out)[index] gt threshold
  if got ne expect[k]
    let errors = errors + 1
  end
  let k = k + 1
end
print errors
.endc
.end
