comparator block bench
.include circuits/comparator.sp

.param vcm=0.65

* The latch nodes hold only a few fC, under the default chgtol, so a time step
* could flip a held latch without failing the truncation check.
.option chgtol=1e-16

* SUPPLIES
vdd vdd 0 {vdd}
vsupply vdd vddcmp 0 $ probe, comparator supply current

* DAC OUTPUT
* A PMOS mirror like the DAC's own, so the branch stops when the comparator opens it.
iref dacref 0 50n
xmdacref dacref dacref vdd vdd sg13_lv_pmos w=5u l=20u ng=5
xmdacout dacout dacref vdd vdd sg13_lv_pmos w=5u l=20u ng=5
vbias dacout ib 0 $ probe, bias current

* NODE B MODEL
* Half the differential input sits on each of vpos and vneg. The pattern is
* +1, -1, +0.3, -0.3, -1, +1, -0.3, +0.3 mV, one value every 2 ms, then -1 mV
* with en low, where out must read 0 because the idle comparator clears it.
vcm cm 0 {vcm}
vpos srcp cm ac 0.5 pwl(0 0.5m 2m 0.5m 2.01m -0.5m 4m -0.5m 4.01m 0.15m 6m 0.15m 6.01m -0.15m
+ 8m -0.15m 8.01m -0.5m 10m -0.5m 10.01m 0.5m 12m 0.5m 12.01m -0.15m 14m -0.15m 14.01m 0.15m
+ 16m 0.15m 16.01m -0.5m)
vneg cm srcn ac 0.5 pwl(0 0.5m 2m 0.5m 2.01m -0.5m 4m -0.5m 4.01m 0.15m 6m 0.15m 6.01m -0.15m
+ 8m -0.15m 8.01m -0.5m 10m -0.5m 10.01m 0.5m 12m 0.5m 12.01m -0.15m 14m -0.15m 14.01m 0.15m
+ 16m 0.15m 16.01m -0.5m)
rsrcp srcp inp 10meg
rsrcn srcn inn 10meg
cnodeb inp inn 15p
cnodep inp 0 5p
cnoden inn 0 5p

* CONTROL BUFFERS
* en falls in 20 ns like a logic output. A slow ramp let one long time step
* settle the held output latch at its metastable point.
ven enin 0 pwl(0 {vdd} 16.2m {vdd} 16.20002m 0)
vclk clkin 0 pulse(0 {vdd} 1.6m 20n 20n 15u 2m)
xbufen en enin vdd 0 sg13g2_buf_1
xbufclk clk clkin vdd 0 sg13g2_buf_1

* DEVICE UNDER TEST
xcmp inp inn clk en ib out vddcmp 0 comparator
xbufout outbuf out vdd 0 sg13g2_buf_1

.control
save inp inn xcmp.pre_p xcmp.pre_n
ac dec 40 10 10meg
let h = (v(xcmp.pre_p) - v(xcmp.pre_n)) / (v(inp) - v(inn))
let hdb = db(h)
let hrel = hdb - hdb[0]
let hph = cph(h) * 180 / pi

meas ac gain_low find hdb at=10
meas ac f3db when hrel=-3
meas ac ph1k find hph at=1k
let gain_db = gain_low
let bw_khz = f3db / 1e3
let phase_1k_deg = -ph1k
print gain_db bw_khz phase_1k_deg

save clk out vdd vsupply#branch vbias#branch
tran 1u 17.8m
let half = v(vdd)[0] / 2
let high = 0.9 * v(vdd)[0]
meas tran decide trig v(clk) val=$&half rise=1 td=11.5m targ v(out) val=$&high rise=1 td=11.5m
let decide_ns = decide * 1e9

let supply = vsupply#branch + vbias#branch
meas tran ion avg supply from=15.7m to=15.95m
meas tran ioff avg supply from=17.0m to=17.5m
let i_on_na = ion * 1e9
let i_off_na = ioff * 1e9

print decide_ns i_on_na i_off_na

* one sample after every strobe, on the 1 us grid of the transient
linearize out vdd
let threshold = v(vdd)[0] / 2
compose expect values 1 0 1 0 0 1 0 1 0
let errors = 0
let k = 0
while k < 9
  let index = 1700 + k * 2000
  let got = v(out)[index] gt threshold
  if got ne expect[k]
    let errors = errors + 1
  end
  let k = k + 1
end
print errors
.endc
.end
