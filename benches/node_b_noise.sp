nonexcess noise at node B, for the search's records
.include benches/channel_includes.sp

* SUPPLY
vdd vdd 0 {vdd}

* SHUNT
iload 0 shunt dc 0 ac 0.1

* CHANNEL, CODE 16, CALIBRATION IDLE
xfixture shunt bpp bpn vdd fixture

.control
* The comparator reads node B at an instant, so its noise is the output noise
* over the whole band that node B passes.
noise v(bpp, bpn) iload dec 50 10 1meg
setplot noise2
let node_b_noise_uvrms = onoise_total * 1e6
print node_b_noise_uvrms
.endc
