nonexcess 10 kHz channel distortion at its f0, 1 mV peak
.include benches/channel_includes.sp
.param load_a=0
.param tone_a=0.1
.param tone_hz=10k

* SUPPLY
.param powerup=0 $ 1 ramps the supply from zero
vdd vdd 0 pwl(0 {vdd * (1 - powerup)} 1m {vdd})

* SHUNT
iload 0 shunt dc {load_a} ac 0.1 sin({load_a} {tone_a * (1 - powerup)} {tone_hz}) $ no tone while it powers up

* CHANNEL, CODE 16, CALIBRATION IDLE, 10 KHZ CHANNEL ON
xfixture shunt bpp10k bpn10k vdd fixture10k

.control
if $?seeded
else
  source benches/powerup.ngs
  quit
end

save bpp10k bpn10k shunt
set wr_singlescale
set wr_vecnames

* centre from the -0.01 dB points of the peak
ac dec 400 5k 20k
let gain = abs((v(bpp10k) - v(bpn10k)) / v(shunt))
meas ac top max gain
meas ac low when gain=top*0.9989 rise=1
meas ac high when gain=top*0.9989 fall=1
let hz = sqrt(low * high)
print hz
set tone = "$&hz"

* 6 ms to settle, ten envelope time constants at Q 8, then 10 periods
alterparam tone_hz = $tone
reset
tran 0.5u 7m 0 0.5u
let out = v(bpp10k) - v(bpn10k)
let tone_hz = 0 * time + $tone
wrdata tran1mv.txt out tone_hz
.endc
