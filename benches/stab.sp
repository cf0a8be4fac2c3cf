nonexcess common-mode loops of nodes A and B, broken in the whole core
.include benches/channel_includes.sp

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
xreference iref reference

* SHUNT
iload 0 shunt dc 0
xshunt shunt sensep sensen shunt_model

* CODE 16, CALIBRATION IDLE
xidle d0 d1 d2 d3 d4 strobe cmp_en vdd idle_logic

xchannel sensep sensen iref d0 d1 d2 d3 d4 strobe cmp_en cmp bpp bpn vdd 0 channel
xlogic logic_in cmp vdd 0 sg13g2_buf_1

* Each loop is broken at the probe in the CMFB path of its OTA (gm1 holds
* node A, gm2 node B). The sense pairs drive ysense and the trim diode on
* ntrim is the load, so a voltage and a current injection there give the
* loop gain whatever the impedances.
.control
set wr_singlescale
set wr_vecnames

* NODE A
alter @v.xchannel.xcore.x1.vcmprobe[acmag] = 1
ac dec 40 0.1 100meg
let v_forward = v(xchannel.xcore.x1.ntrim)
let v_return = v(xchannel.xcore.x1.ysense)
alter @v.xchannel.xcore.x1.vcmprobe[acmag] = 0
alter @i.xchannel.xcore.x1.icmprobe[acmag] = 1
ac dec 40 0.1 100meg
let i_return = i(v.xchannel.xcore.x1.vcmprobe)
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
alter @i.xchannel.xcore.x1.icmprobe[acmag] = 0

* NODE B
alter @v.xchannel.xcore.x2.vcmprobe[acmag] = 1
ac dec 40 0.1 100meg
let v_forward = v(xchannel.xcore.x2.ntrim)
let v_return = v(xchannel.xcore.x2.ysense)
alter @v.xchannel.xcore.x2.vcmprobe[acmag] = 0
alter @i.xchannel.xcore.x2.icmprobe[acmag] = 1
ac dec 40 0.1 100meg
let i_return = i(v.xchannel.xcore.x2.vcmprobe)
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
