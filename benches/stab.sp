nonexcess common-mode loops of nodes A and B, broken in the whole channel
.include benches/channel_includes.sp
.include benches/channel_open.sp

* SUPPLY
.param powerup=0 $ 1 ramps the supply from zero
vdd vdd 0 pwl(0 {vdd * (1 - powerup)} 1m {vdd})

* SHUNT
iload 0 shunt dc 0

* CHANNEL WITH ITS LOOPS OP0
xsupport shunt sensep sensen iref d0 d1 d2 d3 d4 strobe clamp cmp_en cmp vdd bench_support
ven10k en10k 0 0
xchannel sensep sensen iref d0 d1 d2 d3 d4 strobe clamp cmp_en en10k cmp bpp bpn bpp10k bpn10k vdd 0 channel_open

.control
if $?seeded
else
  source benches/powerup.ngs
  quit
end

set tag = ""
source benches/stab.ngs
.endc
