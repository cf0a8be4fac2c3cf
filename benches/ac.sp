nonexcess band-pass response at code 16
.include benches/channel_includes.sp
.param load_a=0

* SUPPLY
.param powerup=0 $ 1 ramps the supply from zero
vdd vdd 0 pwl(0 {vdd * (1 - powerup)} 1m {vdd})

* SHUNT
iload 0 shunt dc {load_a} ac 0.1

* CHANNEL, CODE 16, CALIBRATION IDLE
xfixture shunt bpp bpn vdd fixture

.control
if $?seeded
else
  source benches/powerup.ngs
  quit
end

save bpp bpn shunt
ac dec 100 100 10k
let gain = abs((v(bpp) - v(bpn)) / v(shunt))
let phase = 180 / pi * cph((v(bpp) - v(bpn)) / v(shunt))
set wr_singlescale
set wr_vecnames
wrdata ac.txt gain phase
.endc
