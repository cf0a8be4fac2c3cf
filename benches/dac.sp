dac testbench, all 32 codes with the comparator idle and enabled
.include circuits/dac.sp
.include circuits/comparator.sp
.include benches/bank.sp
.include benches/fixture.sp
.param node_b=0.8 $ node B's common mode in the channel at tt (core_ac's vcm_v)
.param hold=200u $ time on each code in the sweep
.csparam window={hold}

* SUPPLIES
.param powerup=0 $ 1 ramps the supply from zero
vdd vdd 0 pwl(0 {vdd * (1 - powerup)} 1m {vdd})
vdda vdda 0 pwl(0 {vdd * (1 - powerup)} 1m {vdd}) $ dac supply alone, for its own current

* REFERENCE SINK
vpref iref irefb 0
xreference irefb reference

* CODE INPUTS THROUGH KIT BUFFERS
* A counter of pulse sources steps the code every hold time from 1 ms, and is
* pushed out of the power-up run.
vcount0 p0 0 pulse(0 {vdd} {1m + hold + 10 * powerup} 1u 1u {hold - 1u} {2 * hold})
vcount1 p1 0 pulse(0 {vdd} {1m + 2 * hold + 10 * powerup} 1u 1u {2 * hold - 1u} {4 * hold})
vcount2 p2 0 pulse(0 {vdd} {1m + 4 * hold + 10 * powerup} 1u 1u {4 * hold - 1u} {8 * hold})
vcount3 p3 0 pulse(0 {vdd} {1m + 8 * hold + 10 * powerup} 1u 1u {8 * hold - 1u} {16 * hold})
vcount4 p4 0 pulse(0 {vdd} {1m + 16 * hold + 10 * powerup} 1u 1u {16 * hold - 1u} {32 * hold})
xbuf0 c0 p0 vdd 0 sg13g2_buf_1
xbuf1 c1 p1 vdd 0 sg13g2_buf_1
xbuf2 c2 p2 vdd 0 sg13g2_buf_1
xbuf3 c3 p3 vdd 0 sg13g2_buf_1
xbuf4 c4 p4 vdd 0 sg13g2_buf_1

xdac iref c0 c1 c2 c3 c4 ibc ivcm icmp vdda 0 dac

* CORE BANK'S DIODE STACK ON IBC
vpib ibc ibl 0
xbank ibl 0 bank

* VCM REPLICA DIODE
vpvcm ivcm ivcml 0
xnvcm_1 ivcml ivcml 0 0 sg13_lv_nmos w=0.15u l=100u $ the core's xmvd_1
xnvcm_2 ivcml ivcml 0 0 sg13_lv_nmos w=0.15u l=100u $ the core's xmvd_2

* COMPARATOR ON ICMP
* Strobe low and enable through kit buffers as in the channel, clamp held
* with enable as while the search settles, inputs at node B's level. Idle, the comparator opens the branch and parks icmp at vdd.
vpcmp icmp icmpl 0
vstrobe strobein 0 0
venable enablein 0 pulse(0 {vdd} {1m + 32 * hold + 10 * powerup} 20n 20n 1 2) $ after the first pass
xbufs latch strobein vdd 0 sg13g2_buf_1
xbufe enable enablein vdd 0 sg13g2_buf_1
vnodeb nodeb 0 {node_b}
xcmp nodeb nodeb latch enable enable icmpl decision vdd 0 comparator
xbufc cmp decision vdd 0 sg13g2_buf_1
xlogic logic_in cmp vdd 0 sg13g2_buf_1

.control
if $?seeded
else
  source benches/powerup.ngs
  quit
end

* TWO PASSES OF THE COUNTER
* The comparator is idle in the first pass and enabled from the start of the
* second. Each code is read 10 us before the end of its window, where a third
* pass read the same within 0.015%. The codes are swept in a transient because
* Newton failed without gmin stepping at most codes with the comparator
* enabled, where the strobe is low and leakage alone holds the latch's inner
* nodes, and at some idle codes from the power-up seed too.
save v(vdd) v(c0) v(c1) v(c2) v(c3) v(c4) v(ibl) v(icmpl) vpref#branch vpib#branch vpvcm#branch vpcmp#branch vdda#branch
let final = 1m + 64 * window
tran 10u $&final 0 10u
let vhigh = v(vdd)[0]
let ibt = i(vpib)
let vibt = v(ibl)
let iddt = -i(vdda) - i(vpib) - i(vpvcm) - i(vpcmp)
let leakt = iddt - i(vpref)
let ivcmt = i(vpvcm)
let icmpt = i(vpcmp)
let vicmpt = v(icmpl)
let codet = (v(c0) gt vhigh/2) + 2*(v(c1) gt vhigh/2) + 4*(v(c2) gt vhigh/2) + 8*(v(c3) gt vhigh/2) + 16*(v(c4) gt vhigh/2)
linearize ibt vibt iddt leakt ivcmt icmpt vicmpt codet

let ibv = vector(32)
let vibv = vector(32)
let iddv = vector(32)
let leakv = vector(32)
let ibenv = vector(32)
let bad = 0
let code = 0
while code < 32
  let idle = floor((1m + (code + 1) * window - 10u) / 10u + 0.5)
  let enabled = idle + floor(32 * window / 10u + 0.5)
  let ibv[code] = ibt[idle]
  let vibv[code] = vibt[idle]
  let iddv[code] = iddt[idle]
  let leakv[code] = leakt[idle]
  let ibenv[code] = ibt[enabled]
  * the code read back from the buffer outputs in both passes
  let miss = (abs(codet[idle] - code) gt 0.5) + (abs(codet[enabled] - code) gt 0.5)
  let bad = bad + miss
  let code = code + 1
end
let last_idle = floor((1m + 32 * window - 10u) / 10u + 0.5)
let last = floor((final - 10u) / 10u + 0.5)

* FIGURES
* Span and step with calibration idle, as the channel runs after a search.
* The shift is what enabling the comparator does to ib at any code.
if bad eq 0
  let ib16 = ibv[16]
  let span_low_pct = (ib16 - ibv[0])/ib16*100
  let span_high_pct = (ibv[31] - ib16)/ib16*100
  let steps = abs(ibv[1,31] - ibv[0,30])
  let step_max_pct = vecmax(steps)/ib16*100
  let ib16_na = ib16*1e9
  let ivcm_na = ivcmt[last_idle]*1e9
  let icmp_na = icmpt[last]*1e9
  let icmp_idle_pa = icmpt[last_idle]*1e12
  let vicmp_idle_v = vicmpt[last_idle]
  let idd_na = vecmax(iddv)*1e9
  let leak_na = vecmax(leakv)*1e9
  let vib0_v = vibv[0]
  let vib31_v = vibv[31]
  let shifts = abs(ibenv - ibv)/ibv*100
  let ib_enable_shift_pct = vecmax(shifts)
  let steps_enabled = abs(ibenv[1,31] - ibenv[0,30])
  let step_enabled_max_pct = vecmax(steps_enabled)/ibenv[16]*100
  print span_low_pct
  print span_high_pct
  print step_max_pct
  print ib16_na
  print ivcm_na
  print icmp_na
  print icmp_idle_pa
  print vicmp_idle_v
  print idd_na
  print leak_na
  print vib0_v
  print vib31_v
  print ib_enable_shift_pct
  print step_enabled_max_pct
else
  echo "error: buffer outputs disagree with the code at $&bad points"
end
.endc

.end
