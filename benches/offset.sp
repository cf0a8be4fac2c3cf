read residual: the double-sampled read of node B in the channel, at code 16
.include benches/channel_includes.sp

* The latch nodes hold only a few fC, under the default chgtol, so a time step
* could flip a held latch without failing the truncation check.
.option chgtol=1e-16

* SUPPLY
.param powerup=0 $ 1 ramps the supply from zero
vdd vdd 0 pwl(0 {vdd * (1 - powerup)} 1m {vdd})

* READ TIMING
* clamp falls at t1 and the strobe fires the latch at t2, half a tone period
* later, as in the search. A trial ends before the strobe would fall.
.param t1=20u t2=520u

* LOGIC PINS
* Code 16 with the comparator enabled and clamp high, so the seeded operating
* point is the state that the search settles in. clamp is written from vdd,
* so it follows the supply while it ramps. In the power-up run cmp_en rises
* 1 ms after the ramp, with a 20 ns edge as from the logic; enabled
* during the ramp, 2 of 30 seeds stopped there with a collapsed time step.
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 vdd 0
venable cmp_en 0 pwl(0 {vdd * (1 - powerup)} 2m {vdd * (1 - powerup)} 2.00002m {vdd})
vclamp clamp vdd pwl(0 0 {t1} 0 {t1 + 20n} {-vdd * (1 - powerup)})
vstrobe strobe 0 pwl(0 0 {t2} 0 {t2 + 20n} {vdd * (1 - powerup)})

* TRIAL DIFFERENCE
* A step of battery current a quarter of a tone period before t2 rings node B
* up to its first peak at t2, where it is flat. Each trial alters only the
* step's size, so the mismatch draw of the run is kept.
vamplitude amplitude 0 dc 0
vshape shape 0 pwl(0 0 {t2 - 250u} 0 {t2 - 249u} {1 - powerup})
bstep 0 shunt i = v(amplitude) * v(shape)

* CHANNEL
ven10k en10k 0 0 $ 10 kHz channel off, as in the search
xfixture shunt d0 d1 d2 d3 d4 strobe clamp cmp_en en10k cmp bpp bpn bpp10k bpn10k vdd driven_fixture

.control
if $?seeded
else
  source benches/powerup.ngs
  quit
end

save bpp bpn cmp vdd xfixture.xchannel.xcmp.tail

* node B's own DC, which the read cancels, and the preamplifier's headroom
op
let node_b_dc_mv = (v(bpp) - v(bpn)) * 1e3
let tail_vsd_mv = (v(vdd) - v(xfixture.xchannel.xcmp.tail)) * 1e3
print node_b_dc_mv tail_vsd_mv

* the search's vectors live in the constant plot, which every trial's plot sees
setplot const

* Each trial is a transient from the operating point that ends once the
* latch has decided, before the strobe falls. The first trial has no step,
* and each later one halves the interval that holds the flip.
let range = 0.4
let low = 0 - range
let high = range
let low_difference = 0
let high_difference = 0
let low_seen = 0
let high_seen = 0
let complete = 1
let trial = 0
while trial < 8
  let step = (low + high) / 2
  alter vamplitude dc = $&step
  tran 5u 528u 0 10u
  if time[length(time) - 1] lt 527.9u
    let complete = 0
  end
  meas tran before_p find v(bpp) at=20u
  meas tran before_n find v(bpn) at=20u
  meas tran after_p find v(bpp) at=520u
  meas tran after_n find v(bpn) at=520u
  let difference = (after_p - after_n) - (before_p - before_n)
  let threshold = v(vdd)[0] / 2
  if v(cmp)[length(v(cmp)) - 1] > threshold
    let high = step
    let high_difference = difference
    let high_seen = 1
  else
    let low = step
    let low_difference = difference
    let low_seen = 1
  end
  let trial = trial + 1
end

* The read flips between the last two steps of opposite decisions; the
* figure is node B's difference between the edges there.
if complete * low_seen * high_seen eq 1
  let node_b_offset_mv = (low_difference + high_difference) / 2 * 1e3
  let resolution_mv = (high_difference - low_difference) * 1e3
  print node_b_offset_mv resolution_mv
else
  echo "no residual figure: the read did not flip within the step range, or a trial stopped early"
end
.endc
.end
