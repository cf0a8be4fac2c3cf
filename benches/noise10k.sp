nonexcess 10 kHz channel input-referred noise, 9 to 11 kHz
.include benches/channel_includes.sp

* SUPPLY
.param powerup=0 $ 1 ramps the supply from zero
vdd vdd 0 pwl(0 {vdd * (1 - powerup)} 1m {vdd})

* SHUNT
iload 0 shunt dc 0 ac 0.1

* CHANNEL, CODE 16, CALIBRATION IDLE, 10 KHZ CHANNEL ON
xfixture shunt bpp10k bpn10k vdd fixture10k

.control
if $?seeded
else
  source benches/powerup.ngs
  quit
end

noise v(bpp10k, bpn10k) iload dec 200 9k 11k
setplot noise2
* the input source is the shunt current, so 10 mOhm turns it into volts
let in_uvrms = inoise_total * 10m * 1e6
let out_uvrms = onoise_total * 1e6
print in_uvrms out_uvrms
.endc
