nonexcess 10 kHz band-pass response at code 16
.include benches/channel_includes.sp
.param load_a=0

* SUPPLY
.param powerup=0 $ 1 ramps the supply from zero
vdd vdd 0 pwl(0 {vdd * (1 - powerup)} 1m {vdd})

* SHUNT
iload 0 shunt dc {load_a} ac 0.1

* CHANNEL, CODE 16, EN10K HIGH, CALIBRATION IDLE
xfixture shunt bpp10k bpn10k vdd fixture10k

.control
if $?seeded
else
  source benches/powerup.ngs
  quit
end

* INPUT_OTA10K HEADROOM
* Pair Vsd and sink Vds of the side nearer to its edge, for the low-supply point.
op
let tail = v(xfixture.xchannel.xinput10k.tail)
let foldp = v(xfixture.xchannel.xinput10k.foldp)
let foldn = v(xfixture.xchannel.xinput10k.foldn)
let gin10k_sink_vds_mv = 1000 * min(foldp, foldn)
let gin10k_pair_vsd_mv = 1000 * (tail - max(foldp, foldn))
print gin10k_sink_vds_mv gin10k_pair_vsd_mv
destroy all

* Both channels in one sweep, so the ratio of the centres carries no run-to-run error.
save bpp10k bpn10k xfixture.bpp xfixture.bpn shunt
ac dec 200 100 100k
let gain = abs((v(bpp10k) - v(bpn10k)) / v(shunt))
let gain_1k = abs((v(xfixture.bpp) - v(xfixture.bpn)) / v(shunt))
set wr_singlescale
set wr_vecnames
wrdata ac10k.txt gain gain_1k
.endc
