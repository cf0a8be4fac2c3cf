* SHUNT MODEL
* The bench forces the battery current (tone plus load) into node shunt.
* The chip's ground is the far end of the 10 mOhm shunt, and each sense
* line reaches its pin through 100 Ohm with 10 pF at the pin.
.subckt shunt_model shunt sensep sensen
rshunt shunt 0 10m
rlinep shunt sensep 100
clinep sensep 0 10p
rlinen 0 sensen 100
clinen sensen 0 10p
.ends

* REFERENCE
* The bench sinks 50 nA from iref through a cascoded NMOS mirror, which holds
* the ratio at any pin voltage and cannot pull the pin below ground while the
* supply ramps. An ideal source here left the operating point of the whole
* channel unsolved at ss_cold and ff_hot. The 10 pF hold the mirror's inner
* nodes still when the latch fires.
.subckt reference iref
iset 0 top 50n
xmdiode gate gate 0 0 sg13_lv_nmos w=1u l=20u
xmstack top top gate 0 sg13_lv_nmos w=1u l=20u
xmout drain gate 0 0 sg13_lv_nmos w=1u l=20u
xmcascode iref top drain 0 sg13_lv_nmos w=1u l=20u
cgate gate 0 10p
ctop top 0 10p
cdrain drain 0 10p
.ends

* IDLE LOGIC
* Code 16 with the comparator off, as the logic leaves the pins after a
* search; d4 and clamp follow the supply, also while it ramps.
.subckt idle_logic d0 d1 d2 d3 d4 strobe clamp cmp_en vdd
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 vdd 0
vstrobe strobe 0 0
vclamp clamp vdd 0
venable cmp_en 0 0
.ends

* BENCH SUPPORT
* Reference, shunt, code 16 with calibration idle, and the logic input that
* loads cmp. The stab bench wires its own channel copy to this.
.subckt bench_support shunt sensep sensen iref d0 d1 d2 d3 d4 strobe clamp cmp_en cmp vdd
xreference iref reference
xshunt shunt sensep sensen shunt_model
xidle d0 d1 d2 d3 d4 strobe clamp cmp_en vdd idle_logic
xlogic logic_in cmp vdd 0 sg13g2_buf_1
.ends

* CHANNEL FIXTURE
* The deck drives the battery current into shunt and supplies vdd. Inner
* nets are reached as xfixture.xchannel.NET. The 10 kHz channel is off.
.subckt fixture shunt bpp bpn vdd
xsupport shunt sensep sensen iref d0 d1 d2 d3 d4 strobe clamp cmp_en cmp vdd bench_support
ven10k en10k 0 0
xchannel sensep sensen iref d0 d1 d2 d3 d4 strobe clamp cmp_en en10k cmp bpp bpn bpp10k bpn10k vdd 0 channel
.ends

* 10 KHZ FIXTURE
* The same with the 10 kHz channel on. In a power-up seed the logic holds en10k
* low until 1 ms after the supply ramp, as after a reset; the deck's powerup and
* vdd parameters set the edge.
.subckt fixture10k shunt bpp10k bpn10k vdd
xsupport shunt sensep sensen iref d0 d1 d2 d3 d4 strobe clamp cmp_en cmp vdd bench_support
ven10k en10k 0 pwl(0 {vdd * (1 - powerup)} 2m {vdd * (1 - powerup)} 2.00002m {vdd})
xchannel sensep sensen iref d0 d1 d2 d3 d4 strobe clamp cmp_en en10k cmp bpp bpn bpp10k bpn10k vdd 0 channel
.ends

* BOTH CHANNELS
* Both outputs, with en10k driven by the deck.
.subckt fixture_both shunt en10k bpp bpn bpp10k bpn10k vdd
xsupport shunt sensep sensen iref d0 d1 d2 d3 d4 strobe clamp cmp_en cmp vdd bench_support
xchannel sensep sensen iref d0 d1 d2 d3 d4 strobe clamp cmp_en en10k cmp bpp bpn bpp10k bpn10k vdd 0 channel
.ends

* DRIVEN FIXTURE
* The channel with its reference, shunt and the logic input on cmp, for a bench
* that drives the code, strobe, clamp, cmp_en and en10k itself.
.subckt driven_fixture shunt d0 d1 d2 d3 d4 strobe clamp cmp_en en10k cmp bpp bpn bpp10k bpn10k vdd
xreference iref reference
xshunt shunt sensep sensen shunt_model
xlogic logic_in cmp vdd 0 sg13g2_buf_1
xchannel sensep sensen iref d0 d1 d2 d3 d4 strobe clamp cmp_en en10k cmp bpp bpn bpp10k bpn10k vdd 0 channel
.ends
