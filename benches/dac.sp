dac testbench, dc over all 32 codes
.include circuits/dac.sp

* SUPPLIES
vdd vdd 0 {vdd}
vdda vdda 0 {vdd} $ dac supply alone, for its own current

* REFERENCE SINK
vpref iref irefb 0
iref irefb 0 50n
rref irefb 0 10g

* CODE INPUTS THROUGH KIT BUFFERS
vd0 p0 0 0
vd1 p1 0 0
vd2 p2 0 0
vd3 p3 0 0
vd4 p4 0 0
xbuf0 c0 p0 vdd 0 sg13g2_buf_1
xbuf1 c1 p1 vdd 0 sg13g2_buf_1
xbuf2 c2 p2 vdd 0 sg13g2_buf_1
xbuf3 c3 p3 vdd 0 sg13g2_buf_1
xbuf4 c4 p4 vdd 0 sg13g2_buf_1

xdac iref c0 c1 c2 c3 c4 ib ivcm icmp vdda 0 dac

* STAND-IN LOADS
* Each output sinks into one NMOS diode until the core and comparator are placed here.
vpib ib ibl 0
xnib ibl ibl 0 0 sg13_lv_nmos w=0.5u l=20u $ stand-in for the core diode bank, 0.33 V at code 16
vpvcm ivcm ivcml 0
xnvcm ivcml ivcml 0 0 sg13_lv_nmos w=0.3u l=20u $ stand-in for the vcm replica
vpcmp icmp icmpl 0
xncmp icmpl icmpl 0 0 sg13_lv_nmos w=0.5u l=20u $ stand-in for the comparator bias

.control
save v(vdd) v(c0) v(c1) v(c2) v(c3) v(c4) v(ibl) vpref#branch vpib#branch vpvcm#branch vpcmp#branch vdda#branch

* Make every result vector before the first op. Those live in the const plot and
* survive the later ops, while a vector made after an op is lost with its plot.
let vhigh = 0
let ibv = vector(32)*0
let vibv = vector(32)*0
let iddv = vector(32)*0
let leakv = vector(32)*0
let bad = 0
let seen = -1
let code = 0
op
let vhigh = v(vdd)

* CODE SWEEP
while code < 32
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16)
  let x0 = vhigh*b0
  let x1 = vhigh*b1
  let x2 = vhigh*b2
  let x3 = vhigh*b3
  let x4 = vhigh*b4
  alter vd0 dc = x0
  alter vd1 dc = x1
  alter vd2 dc = x2
  alter vd3 dc = x3
  alter vd4 dc = x4
  * Read the code back from the buffer outputs. A failed op leaves seen at -1 and the
  * figures unprinted, where it would otherwise leave the last plot's values in place.
  let seen = -1
  op
  let seen = (v(c0) gt vhigh/2) + 2*(v(c1) gt vhigh/2) + 4*(v(c2) gt vhigh/2) + 8*(v(c3) gt vhigh/2) + 16*(v(c4) gt vhigh/2)
  if seen ne code
    let bad = bad + 1
  end
  let ibv[code] = i(vpib)
  let vibv[code] = v(ibl)
  let iddv[code] = -i(vdda) - i(vpib) - i(vpvcm) - i(vpcmp)
  let leakv[code] = -i(vdda) - i(vpib) - i(vpvcm) - i(vpcmp) - i(vpref)
  let ivcmnow = i(vpvcm)
  let icmpnow = i(vpcmp)
  let code = code + 1
end

* FIGURES
if bad eq 0
  let ib16 = ibv[16]
  let span_low_pct = (ib16 - ibv[0])/ib16*100
  let span_high_pct = (ibv[31] - ib16)/ib16*100
  let steps = abs(ibv[1,31] - ibv[0,30])
  let step_max_pct = vecmax(steps)/ib16*100
  let ib16_na = ib16*1e9
  let ivcm_na = ivcmnow*1e9
  let icmp_na = icmpnow*1e9
  let idd_na = vecmax(iddv)*1e9
  let leak_na = vecmax(leakv)*1e9
  let vib0_v = vibv[0]
  let vib31_v = vibv[31]
  print span_low_pct
  print span_high_pct
  print step_max_pct
  print ib16_na
  print ivcm_na
  print icmp_na
  print idd_na
  print leak_na
  print vib0_v
  print vib31_v
else
  echo "error: buffer outputs disagree with the code in $&bad operating points"
end
.endc

.end
