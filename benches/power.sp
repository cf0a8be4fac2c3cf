nonexcess supply power, calibration idle
.include benches/channel_includes.sp

* SUPPLY
.param powerup=0 $ 1 ramps the supply from zero
vdd vdd 0 pwl(0 {vdd * (1 - powerup)} 1m {vdd})

* SHUNT
iload 0 shunt dc 0 sin(0 {0.1 * (1 - powerup)} 1k) $ no tone while it powers up

* CHANNEL, CODE 16, CALIBRATION IDLE
xfixture shunt bpp bpn vdd fixture

.control
if $?seeded
else
  source benches/powerup.ngs
  quit
end

save vdd i(vdd)
tran 10u 8m 0 20u
meas tran supply_a avg i(vdd) from=4m to=8m
meas tran supply_v avg v(vdd) from=4m to=8m
let power_uw = -supply_a * supply_v * 1e6
print power_uw
.endc
