* CHANNEL WITH ITS LOOPS OPEN
* A copy of the channel top in which each CMFB loop of both cores leaves the
* core as its sense and trim ports with a probe between them: a 0 V source in
* series and a 0 A source into the trim side. A voltage and a current injection
* there give the loop gain whatever the impedances (double injection). A probe
* with no AC drive is a closed loop.
.subckt channel_open sensep sensen iref d0 d1 d2 d3 d4 strobe clamp cmp_en en10k cmp bpp bpn bpp10k bpn10k vdd vss
xbuf0 code0 d0 vdd vss sg13g2_buf_1
xbuf1 code1 d1 vdd vss sg13g2_buf_1
xbuf2 code2 d2 vdd vss sg13g2_buf_1
xbuf3 code3 d3 vdd vss sg13g2_buf_1
xbuf4 code4 d4 vdd vss sg13g2_buf_1
xbufs latch strobe vdd vss sg13g2_buf_1
xbufk hold clamp vdd vss sg13g2_buf_1
xbufe enable cmp_en vdd vss sg13g2_buf_1
xbuft en10ki en10k vdd vss sg13g2_buf_1
xdac iref code0 code1 code2 code3 code4 ibc ivcm icmp vdd vss dac
xcore ib ibc ivcm bpp bpn ap an in_ib vcm cma_sense cma_trim cmb_sense cmb_trim vdd vss gyrator
xinput sensep sensen bpp bpn in_ib vcm vdd vss input_ota
xcore10k ib ibc en10ki bpp10k bpn10k ap10k an10k in_ib10k vcm cma10k_sense cma10k_trim cmb10k_sense cmb10k_trim vdd vss gyrator10k
xinput10k sensep sensen bpp10k bpn10k in_ib10k vcm vdd vss input_ota10k
xcmp bpp bpn latch hold enable icmp decision vdd vss comparator
xbufc cmp decision vdd vss sg13g2_buf_1
vprobea cma_sense cma_trim dc 0
iprobea vss cma_trim dc 0
vprobeb cmb_sense cmb_trim dc 0
iprobeb vss cmb_trim dc 0
vprobea10k cma10k_sense cma10k_trim dc 0
iprobea10k vss cma10k_trim dc 0
vprobeb10k cmb10k_sense cmb10k_trim dc 0
iprobeb10k vss cmb10k_trim dc 0
cwib ib vss 20f
cwibc ibc vss 20f
cwvcm vcm vss 30f
cwicmp icmp vss 20f
cwinib in_ib vss 10f
cwinib10k in_ib10k vss 10f
cwivcm ivcm vss 10f
.ends
