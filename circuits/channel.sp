.subckt channel sensep sensen iref d0 d1 d2 d3 d4 strobe clamp cmp_en en10k cmp bpp bpn bpp10k bpn10k vdd vss

* LOGIC BUFFERS
xbuf0 code0 d0 vdd vss sg13g2_buf_1
xbuf1 code1 d1 vdd vss sg13g2_buf_1
xbuf2 code2 d2 vdd vss sg13g2_buf_1
xbuf3 code3 d3 vdd vss sg13g2_buf_1
xbuf4 code4 d4 vdd vss sg13g2_buf_1
xbufs latch strobe vdd vss sg13g2_buf_1
xbufk hold clamp vdd vss sg13g2_buf_1
xbufe enable cmp_en vdd vss sg13g2_buf_1
xbuft en10ki en10k vdd vss sg13g2_buf_1

* BIAS
xdac iref code0 code1 code2 code3 code4 ibc ivcm icmp vdd vss dac

* FILTER
xcore ib ibc ivcm bpp bpn ap an in_ib vcm cma cma cmb cmb vdd vss gyrator
xinput sensep sensen bpp bpn in_ib vcm vdd vss input_ota

* 10 KHZ FILTER
* Its bank hangs on ib and its OTAs on vcm, so one code sets both channels.
xcore10k ib ibc en10ki bpp10k bpn10k ap10k an10k in_ib10k vcm cma10k cma10k cmb10k cmb10k vdd vss gyrator10k
xinput10k sensep sensen bpp10k bpn10k in_ib10k vcm vdd vss input_ota10k

* READOUT
xcmp bpp bpn latch hold enable icmp decision vdd vss comparator
xbufc cmp decision vdd vss sg13g2_buf_1

* wire-load estimates
cwib ib vss 20f
cwibc ibc vss 20f
cwvcm vcm vss 30f
cwicmp icmp vss 20f
cwinib in_ib vss 10f
cwinib10k in_ib10k vss 10f
cwivcm ivcm vss 10f
.ends
