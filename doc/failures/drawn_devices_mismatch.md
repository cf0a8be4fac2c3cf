# Mismatch of devices drawn apart

The schematic of the core wrote gm1's and gm2's folding sinks as multi-finger instances (xmnr 0.3 um in two fingers, xmfp and xmfn 0.75 um in five), while layout/gyrator.py draws every finger of a sink as its own 0.15 um device in the sink stack. The same held for the vcm replica's sinks (xmvd, xmvs) and for the quads of the input pairs and the CMFB sense pairs, which the layout draws as four single-finger quarters a side. A schematic bench under mismatch therefore saw less spread than the drawn core has.

## Cause

The kit's mismatch subcircuit (sg13g2_moslv_mod_mismatch.lib) draws the width once for each instance, `w = agauss(w, sg13g2_lv_nmos_dw_mm, 1)` with a sigma of 4 nm on the total width, whatever ng is. The threshold and mobility terms scale with the gate area, so they come out the same for one instance or for its fingers drawn apart. Only the width term differs. In weak inversion the current follows the width, so the current sigma of a device is:

| device | schematic before | drawn |
|---|---|---|
| xmnr, 0.3 um, reference sink | 1.33% | 1.89% (two 0.15 um devices) |
| xmfp, xmfn, 0.75 um, fixed sinks | 0.53% | 1.19% (five 0.15 um devices) |
| xmvd, xmvs, 0.3 um, replica sinks | 1.33% | 1.89% |
| xmp1, xmp2 of gm1 and gm2, 24 um | 0.017% | 0.033% (four 6 um quarters) |

## Fix

Every device that the layout draws apart is now as many single-finger instances of the drawn size, on the same nets (xmnr_1 and xmnr_2, xmfp_1 to xmfp_5, xmp1_1 to xmp1_4, xmsp1_1 to xmsp1_4, xmvd_1 and xmvd_2, and so on). The tail, load and cascode devices that the rows draw as one multi-finger PCell keep their ng. No total width or length changed. The floor plan names the new instances, with each quad written out in its drawn order, and the layout script stops on a device with ng above 1 where it would draw single-finger devices (tests/test_layout.py).

The GDS is unchanged. An XOR of the GDS before and after the change is empty on every layer, and the extracted netlist is the same device for device, so every row that simulates the extracted core keeps its figure. LVS matches with 100 devices and 46 nets (`signoff extract signoff/gyrator.toml gyrator`).

## Figures

The core's f0 and Q from `signoff sim signoff/gyrator.toml core_ac --corner C --samples 0 --out build/core_C`, on the extracted core, and with `--schematic` on the schematic:

| corner | extracted f0 (Hz), Q, before | extracted f0 (Hz), Q, after | schematic f0 (Hz), Q, before | schematic f0 (Hz), Q, after |
|---|---|---|---|---|
| tt | 1043.9, 8.2203 | 1043.9, 8.2203 | 1054.9, 8.0467 | 1054.8, 8.0794 |
| ss_cold | 1037.2, 8.1901 | 1037.2, 8.1901 | 1047.3, 8.0479 | 1047.2, 8.0776 |
| ff_hot | 1073.5, 7.9450 | 1073.5, 7.9450 | 1086.1, 7.6960 | 1086.1, 7.7310 |

On the schematic, Q rises by about 0.4% at every corner, and f0 moves by 0.01% at most. We expect this from the drain and source areas, which the kit computes from ng and which are larger for separate devices than for fingers that share their diffusions. It was not isolated further.

The offset bench sees the change in full, because it simulates gm1 from circuits/ota.sp. `signoff sim -j 2 signoff/nonexcess.toml offset --corner tt --out build/offset_after` on this tree, and the same command on the tree before the change, gave over the same 30 seeds:

| figure | before | after |
|---|---|---|
| gm1 offset, sigma | 0.650 mV | 0.898 mV |
| node B offset, sigma | 0.618 mV | 0.932 mV |
| node_b_offset, 3 sigma as judged | 1.886 mV | 2.912 mV |

The 1.89 mV in signoff/pending and in the note on gm1's offset came from the undercounted schematic. With the drawn devices counted, both offset rows stand further from their limits (1.5 and 0.9 mV) than the pending list says.
