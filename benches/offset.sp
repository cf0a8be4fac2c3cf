input-referred offset bench
.include circuits/comparator.sp
.include circuits/ota.sp

.param vcm=0.82

* The latch nodes hold only a few fC, under the default chgtol, so a time step
* could flip a held latch without failing the truncation check.
.option chgtol=1e-16

.param powerup=0 $ 1 ramps the supply from zero
vdd vdd 0 pwl(0 {vdd * (1 - powerup)} 1m {vdd})

* COMPARATOR
iref dacref 0 50n
xmdacref dacref dacref vdd vdd sg13_lv_pmos w=5u l=20u ng=5
xmdacout ib dacref vdd vdd sg13_lv_pmos w=5u l=20u ng=5

* Half the trial input sits on each of vpos and vneg.
vcm cm 0 {vcm}
vpos srcp cm dc 0
vneg cm srcn dc 0
rsrcp srcp inp 10meg
rsrcn srcn inn 10meg
cnodeb inp inn 15p
cnodep inp 0 5p
cnoden inn 0 5p

ven enin 0 {vdd}
vclk clkin 0 pulse(0 {vdd * (1 - powerup)} 20u 20n 20n 15u 100u) $ no strobe while it powers up
xbufen en enin vdd 0 sg13g2_buf_1
xbufclk clk clkin vdd 0 sg13g2_buf_1
xcmp inp inn clk en ib out vdd 0 comparator
xbufout outbuf out vdd 0 sg13g2_buf_1

* GM1
* The outputs feed the inputs crossed, so the pair settles at the input
* offset, where node B sits in the core. The tail takes gm1's 4 units.
igm1 ibgm1 0 8n
xgm1 gm1n gm1p gm1p gm1n ibgm1 cm cmgm1 cmgm1 vdd 0 ota

.control
if $?seeded
else
  source benches/powerup.ngs
  quit
end

save out vdd gm1p gm1n

* Each trial is a fresh transient from the operating point, so the inputs
* start settled and no earlier decision is remembered. Only source values are
* altered, which keeps the mismatch draw of the run. The 20 ns step limit
* avoids a time step collapse at the strobe edge seen with seed 28, and a
* trial that stops early voids the figure.
let range = 5m
let low = 0 - range
let high = range
let bracketed = 1
let trial = 0
while trial < 12
  if trial eq 0
    let input = low
  end
  if trial eq 1
    let input = high
  end
  if trial > 1
    let input = (low + high) / 2
  end
  let half_input = input / 2
  alter vpos dc = $&half_input
  alter vneg dc = $&half_input
  tran 0.1u 40u 0 20n
  let threshold = v(vdd)[0] / 2
  let decision = v(out)[length(v(out)) - 1]
  if time[length(time) - 1] lt 39.9u
    let bracketed = 0
  end
  if trial eq 0
    if decision > threshold
      let bracketed = 0
    end
  end
  if trial eq 1
    if decision < threshold
      let bracketed = 0
    end
  end
  if trial > 1
    if decision > threshold
      let high = input
    else
      let low = input
    end
  end
  let trial = trial + 1
end

* the variable keeps the figure across plots
op
let gm1_offset_mv = (v(gm1n) - v(gm1p)) * 1e3
print gm1_offset_mv
set gm1_offset = "$&gm1_offset_mv"

if bracketed eq 1
  let comparator_offset_mv = (low + high) / 2 * 1e3
  print comparator_offset_mv

* The comparator reads node B's signal plus gm1's offset against its own.
  let node_b_offset_mv = comparator_offset_mv - $gm1_offset
  print node_b_offset_mv
else
  echo "no comparator figure: offset outside +/-5 mV or a trial stopped early"
end
.endc
.end
