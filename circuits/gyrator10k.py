"""Types out circuits/gyrator10k.sp, whose mirror bank is 93 switched units on the 1 kHz bank's diode line, each under a cascode."""

from pathlib import Path

UNIT = "sg13_lv_nmos w=0.15u l=100u"
CASCODE = "sg13_lv_nmos w=0.15u l=20u"  # the 1 kHz bank's cascode unit
SWITCH_WIDTH = 0.3  # switch width per unit finger, um
BRANCHES = [  # output node, units, label, trickle length in um
    ("ib1", 12, "gm1, 12 units", 200),
    ("ib2", 48, "gm2, 48 units", 100),
    ("ib3", 3, "gm3, 3 units", 400),
    ("in_ib10k", 30, "input_ota10k, 30 units", 400),
]
PREFIXES = "abci"

TOP = """\
.subckt gyrator10k ib ibc en10k bpp10k bpn10k ap10k an10k in_ib10k vcm cma_sense cma_trim cmb_sense cmb_trim vdd vss

* ENABLE
* Logic devices are 0.5 um long, because minimum-length devices leak tens of nA at ff_hot.
xmenp enb en10k vdd vdd sg13_lv_pmos w=0.5u l=0.5u $ logic inverter
xmenn enb en10k vss vss sg13_lv_nmos w=0.3u l=0.5u $ logic inverter

* ENABLE RAMPS
* The bank's switches follow ramp and the trickle's switches follow rampb, each
* driven by 2 nA into 3.75 pF, so both turn over about a millisecond. The long units
* take their channel charge from the ib line as they turn on, and at a logic edge
* that pulled the line down by 40 mV. ramp rises with en10k and rampb falls.
xmrr pramp ib vss vss sg13_lv_nmos w=0.15u l=100u $ 2 nA for both ramps
xmrd pramp pramp vdd vdd sg13_lv_pmos w=0.3u l=20u $ ramp current mirror
xmru rup pramp vdd vdd sg13_lv_pmos w=0.3u l=20u $ 2 nA pull-up
xmrp ramp enb rup vdd sg13_lv_pmos w=0.3u l=0.5u $ ramp switch
xmrn ramp enb rdn vss sg13_lv_nmos w=0.3u l=0.5u $ ramp switch
xmrs rdn ib vss vss sg13_lv_nmos w=0.15u l=100u $ 2 nA pull-down
xcramp ramp vss cap_cmim w=50u l=50u $ 3.75 pF, 0.5 V/ms
xmqu qup pramp vdd vdd sg13_lv_pmos w=0.3u l=20u $ 2 nA pull-up
xmqp rampb en10k qup vdd sg13_lv_pmos w=0.3u l=0.5u $ ramp switch
xmqn rampb en10k qdn vss sg13_lv_nmos w=0.3u l=0.5u $ ramp switch
xmqs qdn ib vss vss sg13_lv_nmos w=0.15u l=100u $ 2 nA pull-down
xcrampb rampb vss cap_cmim w=50u l=50u $ 3.75 pF, 0.5 V/ms

* GATE LEAKAGE BALANCE
* A unit conducting in saturation draws about 7 pA of gate current from ib, so the
* 93 units shifted ib by 0.4 mV (1% of every tail) between en10k low and high. These
* units sit on ramp with source and drain tied, so while en10k is low each holds a
* channel at zero current with twice a conducting unit's gate current and charge,
* and while en10k is high ramp empties them. 41 of them make up the 93 units less
* the trickle devices' 11 units of gate area.
* MIRROR BANK
* The units hang on the 1 kHz bank's diode line at all times and are switched on
* the source side, so that the line's gate load never changes with en10k. Each has
* a cascode unit gated from the 1 kHz bank's cascode diodes, which holds its drain
* near ib as in the 1 kHz branches. Every unit is its own instance so that each draws
* its own mismatch.

* While en10k is low each OTA runs on a trickle branch of a fraction of a unit,
* so every node keeps a defined operating point with no switch on a signal node.
* gm2's trickle is four times those of gm3 and input_ota10k. While en10k is high
* the trickle device's source is parked at vdd, because an open switch alone
* leaked 60 to 95 pA at ff_hot, 1.4% of gm3's tail.

"""

REST = """\
* IDLE CLAMPS
* On a trickle the common-mode loops cannot hold nodes A and B against the load
* mismatch of gm3 and input_ota10k, so the nodes went to wherever the currents
* balanced. These pull them to vss while en10k is low. Each is a stack of two
* minimum-length devices, whose halo leaves them the least leaky. A single 1 um
* device leaked 2.6 nA at ff_hot while off, which took gm1's whole common-mode range.
xmclap1 ap10k enb clap vss sg13_lv_nmos w=0.15u l=0.13u $ idle clamp, stacked against leakage
xmclap2 clap enb vss vss sg13_lv_nmos w=0.15u l=0.13u $ idle clamp, stacked against leakage
xmclan1 an10k enb clan vss sg13_lv_nmos w=0.15u l=0.13u $ idle clamp, stacked against leakage
xmclan2 clan enb vss vss sg13_lv_nmos w=0.15u l=0.13u $ idle clamp, stacked against leakage
xmclbp1 bpp10k enb clbp vss sg13_lv_nmos w=0.15u l=0.13u $ idle clamp, stacked against leakage
xmclbp2 clbp enb vss vss sg13_lv_nmos w=0.15u l=0.13u $ idle clamp, stacked against leakage
xmclbn1 bpn10k enb clbn vss sg13_lv_nmos w=0.15u l=0.13u $ idle clamp, stacked against leakage
xmclbn2 clbn enb vss vss sg13_lv_nmos w=0.15u l=0.13u $ idle clamp, stacked against leakage

* LOOP OTAS
x1 bpp10k bpn10k ap10k an10k ib1 vcm cma_sense cma_trim vdd vss ota10k
x2 ap10k an10k bpn10k bpp10k ib2 vcm cmb_sense cmb_trim vdd vss ota10k
x3 bpp10k bpn10k bpn10k bpp10k ib3 vcm vdd vss ota_damp10k

* NODE A
xcaf1 ap10k an10k cap_cmim w={float}u l={float}u $ half of the floating part, sets f0 against the 1 kHz core
xcaf2 an10k ap10k cap_cmim w={float}u l={float}u $ other half, plates swapped for symmetry
xcagp ap10k vss cap_cmim w={ground}u l={ground}u $ grounded part, common-mode pole
xcagn an10k vss cap_cmim w={ground}u l={ground}u $ grounded part, common-mode pole

* NODE B
xcbf1 bpp10k bpn10k cap_cmim w={float}u l={float}u $ half of the floating part, sets f0 against the 1 kHz core
xcbf2 bpn10k bpp10k cap_cmim w={float}u l={float}u $ other half, plates swapped for symmetry
xcbgp bpp10k vss cap_cmim w={ground}u l={ground}u $ grounded part, common-mode pole
xcbgn bpn10k vss cap_cmim w={ground}u l={ground}u $ grounded part, common-mode pole

.ends gyrator10k
"""

FLOAT_SIDE = 40.38  # um, square plate of each floating half
GROUND_SIDE = 35.0  # um, square plate of each grounded part, sets node B's common-mode crossing


BALANCE_UNITS = 41  # (93 units - 11 units of trickle area) / 2


def netlist():
    lines = [f"xmdummy{unit:02d} ramp ib ramp vss {UNIT}" for unit in range(1, BALANCE_UNITS + 1)]
    lines.append("")
    for (node, units, label, trickle), prefix in zip(BRANCHES, PREFIXES):
        lines += [f"* {label}"]
        lines.append(f"xms{prefix} s{prefix} ramp vss vss sg13_lv_nmos w={units * SWITCH_WIDTH:g}u l=0.13u ng={units}"
                     " $ a finger per unit for an equal drop, microvolts at 2 nA")
        lines += [f"xm{prefix}{unit:02d} d{prefix} ib s{prefix} vss {UNIT}" for unit in range(1, units + 1)]
        lines += [f"xmk{prefix}{unit:02d} {node} ibc d{prefix} vss {CASCODE}" for unit in range(1, units + 1)]
        lines.append(f"xmt{prefix} {node} ib t{prefix} vss sg13_lv_nmos w=0.15u l={trickle}u $ trickle of {200 / trickle:g} units while off")
        lines.append(f"xmst{prefix}1 t{prefix} rampb u{prefix} vss sg13_lv_nmos w=0.15u l=0.13u $ trickle switch, stacked against leakage while on")
        lines.append(f"xmst{prefix}2 u{prefix} rampb vss vss sg13_lv_nmos w=0.15u l=0.13u $ trickle switch, stacked against leakage while on")
        lines.append(f"xmpt{prefix} t{prefix} rampb vdd vdd sg13_lv_pmos w=0.15u l=10u $ parks the trickle source at vdd while on, long against a crowbar on the ramp")
        lines.append(f"cwt{prefix} t{prefix} vss 10f $ wiring and a slower fall: with 1 fF a seed's power-up still stopped on this node's fall")
        lines.append(f"cwu{prefix} u{prefix} vss 10f $ the same between the stacked switches")
        lines.append("")
    rest = REST.format(float=f"{FLOAT_SIDE:g}", ground=f"{GROUND_SIDE:g}")
    return "* Generated by circuits/gyrator10k.py, which holds the sizes and comments; edit that file.\n" + \
        TOP + "\n".join(lines) + rest


if __name__ == "__main__":
    Path(__file__).with_suffix(".sp").write_text(netlist())
