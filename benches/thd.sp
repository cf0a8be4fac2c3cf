nonexcess distortion at f0, 1 mV and 2 mV peak
.include benches/channel_includes.sp
.param load_a=0
.param tone_a=0.1
.param tone_hz=1k

* SUPPLY
.param powerup=0 $ 1 ramps the supply from zero
vdd vdd 0 pwl(0 {vdd * (1 - powerup)} 1m {vdd})

* SHUNT
iload 0 shunt dc {load_a} ac 0.1 sin({load_a} {tone_a * (1 - powerup)} {tone_hz}) $ no tone while it powers up

* CHANNEL, CODE 16, CALIBRATION IDLE
xfixture shunt bpp bpn vdd fixture

.control
if $?seeded
else
  source benches/powerup.ngs
  quit
end

save bpp bpn shunt
set wr_singlescale
set wr_vecnames

* centre from the -0.01 dB points of the peak
ac dec 400 500 2k
let gain = abs((v(bpp) - v(bpn)) / v(shunt))
meas ac top max gain
meas ac low when gain=top*0.9989 rise=1
meas ac high when gain=top*0.9989 fall=1
let hz = sqrt(low * high)
print hz
set tone = "$&hz"

* 30 ms to settle, 10 periods to analyse
alterparam tone_hz = $tone
reset
tran 2u 40m 0 2u
let out = v(bpp) - v(bpn)
let tone_hz = 0 * time + $tone
wrdata tran1mv.txt out tone_hz

alterparam tone_a = 0.2
reset
tran 2u 40m 0 2u
let out = v(bpp) - v(bpn)
let tone_hz = 0 * time + $tone
wrdata tran2mv.txt out tone_hz
.endc
