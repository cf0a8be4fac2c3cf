nonexcess input-referred noise, 900 to 1100 Hz
.include benches/channel_includes.sp

* SUPPLY
.param powerup=0 $ 1 ramps the supply from zero
vdd vdd 0 pwl(0 {vdd * (1 - powerup)} 1m {vdd})

* SHUNT
iload 0 shunt dc 0 ac 0.1

* CHANNEL, CODE 16, CALIBRATION IDLE
xfixture shunt bpp bpn vdd fixture

.control
if $?seeded
else
  source benches/powerup.ngs
  quit
end

noise v(bpp, bpn) iload dec 200 900 1100
setplot noise2
* the input source is the shunt current, so 10 mOhm turns it into volts
let in_uvrms = inoise_total * 10m * 1e6
let out_uvrms = onoise_total * 1e6
print in_uvrms out_uvrms
.endc
