nonexcess common-mode loops of nodes A and B, broken in the whole channel
.include benches/channel_includes.sp

* SUPPLY
.param powerup=0 $ 1 ramps the supply from zero
vdd vdd 0 pwl(0 {vdd * (1 - powerup)} 1m {vdd})

* SHUNT
iload 0 shunt dc 0

* CHANNEL WITH BOTH LOOPS OPEN
* A copy of the channel top in which each CMFB loop leaves the core as its
* sense and trim ports with a probe between them: a 0 V source in series and
* a 0 A source into the trim side. A voltage and a current injection there
* give the loop gain whatever the impedances (double injection).
.subckt channel_open sensep sensen iref d0 d1 d2 d3 d4 strobe clamp cmp_en cmp bpp bpn vdd vss
xbuf0 code0 d0 vdd vss sg13g2_buf_1
xbuf1 code1 d1 vdd vss sg13g2_buf_1
xbuf2 code2 d2 vdd vss sg13g2_buf_1
xbuf3 code3 d3 vdd vss sg13g2_buf_1
xbuf4 code4 d4 vdd vss sg13g2_buf_1
xbufs latch strobe vdd vss sg13g2_buf_1
xbufk hold clamp vdd vss sg13g2_buf_1
xbufe enable cmp_en vdd vss sg13g2_buf_1
xdac iref code0 code1 code2 code3 code4 ib ivcm icmp vdd vss dac
xcore ib ivcm bpp bpn ap an in_ib vcm cma_sense cma_trim cmb_sense cmb_trim vdd vss gyrator
xinput sensep sensen bpp bpn in_ib vcm vdd vss input_ota
xcmp bpp bpn latch hold enable icmp decision vdd vss comparator
xbufc cmp decision vdd vss sg13g2_buf_1
vprobea cma_sense cma_trim dc 0
iprobea vss cma_trim dc 0
vprobeb cmb_sense cmb_trim dc 0
iprobeb vss cmb_trim dc 0
cwib ib vss 20f
cwvcm vcm vss 30f
cwicmp icmp vss 20f
cwinib in_ib vss 10f
cwivcm ivcm vss 10f
.ends

xsupport shunt sensep sensen iref d0 d1 d2 d3 d4 strobe clamp cmp_en cmp vdd bench_support
xchannel sensep sensen iref d0 d1 d2 d3 d4 strobe clamp cmp_en cmp bpp bpn vdd 0 channel_open

.control
if $?seeded
else
  source benches/powerup.ngs
  quit
end

set wr_singlescale
set wr_vecnames

* NODE A
alter @v.xchannel.vprobea[acmag] = 1
ac dec 40 0.1 100meg
let v_forward = v(xchannel.cma_trim)
let v_return = v(xchannel.cma_sense)
alter @v.xchannel.vprobea[acmag] = 0
alter @i.xchannel.iprobea[acmag] = 1
ac dec 40 0.1 100meg
let i_return = i(v.xchannel.vprobea)
let i_forward = 1 + i_return
let v_forward = ac1.v_forward
let v_return = ac1.v_return
let v_forward_re = real(v_forward)
let v_forward_im = imag(v_forward)
let v_return_re = real(v_return)
let v_return_im = imag(v_return)
let i_forward_re = real(i_forward)
let i_forward_im = imag(i_forward)
let i_return_re = real(i_return)
let i_return_im = imag(i_return)
wrdata node_a.txt v_forward_re v_forward_im v_return_re v_return_im i_forward_re i_forward_im i_return_re i_return_im
alter @i.xchannel.iprobea[acmag] = 0

* NODE B
alter @v.xchannel.vprobeb[acmag] = 1
ac dec 40 0.1 100meg
let v_forward = v(xchannel.cmb_trim)
let v_return = v(xchannel.cmb_sense)
alter @v.xchannel.vprobeb[acmag] = 0
alter @i.xchannel.iprobeb[acmag] = 1
ac dec 40 0.1 100meg
let i_return = i(v.xchannel.vprobeb)
let i_forward = 1 + i_return
let v_forward = ac3.v_forward
let v_return = ac3.v_return
let v_forward_re = real(v_forward)
let v_forward_im = imag(v_forward)
let v_return_re = real(v_return)
let v_return_im = imag(v_return)
let i_forward_re = real(i_forward)
let i_forward_im = imag(i_forward)
let i_return_re = real(i_return)
let i_return_im = imag(i_return)
wrdata node_b.txt v_forward_re v_forward_im v_return_re v_return_im i_forward_re i_forward_im i_return_re i_return_im
.endc
