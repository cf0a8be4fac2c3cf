nonexcess supply power, calibration idle, 10 kHz channel off and on
.include benches/channel_includes.sp

* SUPPLY
.param powerup=0 $ 1 ramps the supply from zero
vdd vdd 0 pwl(0 {vdd * (1 - powerup)} 1m {vdd})

* SHUNT
iload 0 shunt dc 0 sin(0 {0.1 * (1 - powerup)} 1k) $ no tone while it powers up

* 10 KHZ CHANNEL
* Off through the power-up seed and the first 8 ms, on from 8 to 18 ms, then
* off again; 20 ns edges as from a logic cell.
ven10k en10k 0 pwl(0 0 8m 0 8.00002m {vdd * (1 - powerup)} 18m {vdd * (1 - powerup)} 18.00002m 0)

* CHANNEL, CODE 16, CALIBRATION IDLE
xfixture shunt en10k bpp bpn bpp10k bpn10k vdd fixture_both

.control
if $?seeded
else
  source benches/powerup.ngs
  quit
end

save vdd i(vdd) xfixture.xchannel.ib
tran 10u 28m 0 10u
meas tran supply_a avg i(vdd) from=4m to=8m
meas tran supply_v avg v(vdd) from=4m to=8m
meas tran both_a avg i(vdd) from=14m to=18m
meas tran both_v avg v(vdd) from=14m to=18m
let power_uw = -supply_a * supply_v * 1e6
let power_both_uw = -both_a * both_v * 1e6

* IB LINE AT THE EN10K EDGES
* The shared gate line of both banks, against its level just before each edge.
meas tran ib_off avg v(xfixture.xchannel.ib) from=7.5m to=8m
meas tran ib_on_low min v(xfixture.xchannel.ib) from=8m to=10m
meas tran ib_on_high max v(xfixture.xchannel.ib) from=8m to=10m
meas tran ib_on avg v(xfixture.xchannel.ib) from=17.5m to=18m
meas tran ib_off_low min v(xfixture.xchannel.ib) from=18m to=20m
meas tran ib_off_high max v(xfixture.xchannel.ib) from=18m to=20m
let dip = 1e3 * abs(ib_on_low - ib_off)
let rise = 1e3 * abs(ib_on_high - ib_off)
let ib_step_on_mv = (dip gt rise) * dip + (dip le rise) * rise
let dip = 1e3 * abs(ib_off_low - ib_on)
let rise = 1e3 * abs(ib_off_high - ib_on)
let ib_step_off_mv = (dip gt rise) * dip + (dip le rise) * rise
let ib_shift_mv = 1e3 * (ib_on - ib_off)
print power_uw power_both_uw ib_step_on_mv ib_step_off_mv ib_shift_mv
.endc
