"""Calibration bench: the search in Icarus against the whole channel, then .ac at the code it found."""

import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import filter, spice, table  # noqa: E402

TONE_HZ = 1000.0
HALF_CLOCK_S = 15.625e-6  # 32 kHz system clock
FIRST_EDGE_S = 15.625e-6  # first tone edge of the cosimulation shell
SEARCH_LIMIT_S = 300e-3   # three searches, the most that the logic makes (datasheet, Calibration)
RAMP_S = 100e-6           # supply ramp at power-up
PINS = "done busy tone cmp_en clamp strobe d4 d3 d2 d1 d0"
LOGIC = ROOT / "build/cal_cosim.vvp"
LOGIC_SOURCES = [ROOT / "benches/cal_cosim.sv", ROOT / "rtl/calibration.sv"]


def circuit(settings, supply, en10k):
    """The channel with its shunt, supply and reference, shared by both decks."""
    return f"""
.include {settings['header']}
.include {settings['netlist']}
.include {ROOT}/circuits/gyrator10k.sp
.include {ROOT}/circuits/channel.sp
.include {ROOT}/benches/fixture.sp

vdd vdd 0 {supply}
ven10k en10k 0 {en10k}
xfixture shunt d0 d1 d2 d3 d4 strobe clamp cmp_en en10k cmp bpp bpn bpp10k bpn10k vdd driven_fixture
"""


def logic():
    """The cosimulated search that make logic builds, refused when missing or older than its sources."""
    if not LOGIC.is_file():
        sys.exit(f"cal: {LOGIC.relative_to(ROOT)} is missing; build it with make logic")
    stale = [source.relative_to(ROOT) for source in LOGIC_SOURCES if source.stat().st_mtime > LOGIC.stat().st_mtime]
    if stale:
        sys.exit(f"cal: {LOGIC.relative_to(ROOT)} is older than {stale[0]}; rebuild it with make logic")
    return LOGIC


def search_deck(settings):
    vdd = float(settings["vdd"])
    return f"""* calibration search at {settings['corner']}
{circuit(settings, f"pwl(0 0 {RAMP_S:g} {vdd:g})", "0")}
* The 10 kHz channel stays off in the search, which only reads the 1 kHz
* channel, to keep the run short. The run starts at power-up, from zero with the supply ramping, because with
* any XSPICE device in the deck ngspice's gmin and source stepping fail at
* ss_cold, where the same channel without them converges by gmin stepping.

* the tone leads the logic's tone reference by nothing
iload 0 shunt dc 0 sin(0 0.1 {TONE_HZ:g} {FIRST_EDGE_S:g})

* LOGIC EVENTS
* The logic's outputs change only at a tone edge (tone, strobe rising, clamp
* falling) and at the next rising clk (strobe falling, clamp rising, code,
* cmp_en, done). The corners of this pulse put a time point exactly on each,
* so ngspice never steps across a logic event and the shim never steps back.
vevents events 0 pulse(0 1 {FIRST_EDGE_S:g} {HALF_CLOCK_S:g} 1n {2 * HALF_CLOCK_S:g} {0.5 / TONE_HZ:g})
revents events 0 1meg

* LOGIC
.model search d_cosim simulation="ivlng" sim_args=["cal_cosim.vvp"]
.model to_bits adc_bridge in_low={0.4 * vdd:g} in_high={0.6 * vdd:g}
.model to_volts dac_bridge out_low=0 out_high={vdd:g} out_undef=0 t_rise=1n t_fall=1n
abits [cmp] [cmp_bit] to_bits
alogic [cmp_bit] [done_bit busy_bit tone_bit enable_bit clamp_bit strobe_bit code4 code3 code2 code1 code0] search
avolts [done_bit busy_bit tone_bit enable_bit clamp_bit strobe_bit code4 code3 code2 code1 code0] [{PINS}] to_volts

* END OF THE SEARCH
* The run stops about 20 us after done rises, once every logic output has
* settled, so a restarted search runs on and a clean one costs no more.
rdone done done_late 1meg
cdone done_late 0 10p

.control
save {PINS} bpp bpn done_late
stop when v(done_late) > {0.9 * vdd:g}
tran 5u {SEARCH_LIMIT_S:g} 0 10u uic
let node_b = v(bpp) - v(bpn)
set wr_singlescale
set wr_vecnames
wrdata trajectory.txt d4 d3 d2 d1 d0 tone cmp_en clamp node_b
meas tran done_s when v(done)={vdd / 2:g} rise=1
let last = length(time) - 1
{chr(10).join(f"let final_{pin} = v({pin})[last]" for pin in PINS.split())}
print {" ".join(f"final_{pin}" for pin in PINS.split())}
.endc
.end
"""


def ac_deck(settings, code, name="response", data="ac.txt", en10k=True, low_hz=300):
    """Both channels' band-pass responses from low_hz at a code from a power-up seed, deck name.sp writing data."""
    vdd = float(settings["vdd"])
    # a set bit follows the supply, also while it ramps, and en10k rises 1 ms after
    # the ramp in the power-up seed, as after a reset
    sources = "\n".join(f"vd{bit} d{bit} {'vdd' if code >> bit & 1 else '0'} 0" for bit in range(5))
    enable = f"pwl(0 {{{vdd:g} * (1 - powerup)}} 2m {{{vdd:g} * (1 - powerup)}} 2.00002m {vdd:g})" if en10k else "0"
    return f"""* band-pass responses of both channels at code {code}, calibration idle, at {settings['corner']}
.param powerup=0
{circuit(settings, spice.ramped(vdd), enable)}
iload 0 shunt dc 0 ac 0.1
{sources}
vstrobe strobe 0 0
vclamp clamp vdd 0
venable cmp_en 0 0

.control
{spice.powerup(name)}
save bpp bpn bpp10k bpn10k shunt
ac dec 400 {low_hz:g} 30k
let gain = abs((v(bpp) - v(bpn)) / v(shunt))
let gain10k = abs((v(bpp10k) - v(bpn10k)) / v(shunt))
set wr_singlescale
set wr_vecnames
wrdata {data} gain gain10k
.endc
.end
"""


def main():
    settings = spice.environment("cal")
    folder = Path(settings["dir"])
    vdd = float(settings["vdd"])

    # ngspice lowers the case of a deck's strings, so the search reaches the
    # build through a link of a lower-case name in the run folder
    program = folder / "cal_cosim.vvp"
    program.unlink(missing_ok=True)
    program.symlink_to(logic())

    clock = time.monotonic()
    log = spice.simulate("cal", folder, "search", search_deck(settings))
    seconds = time.monotonic() - clock

    try:
        printed = spice.read_prints(log, ["done_s", *(f"final_{pin}" for pin in PINS.split())])
    except ValueError as error:
        sys.exit(f"cal: {error}")
    levels = {pin: printed[f"final_{pin}"] for pin in PINS.split()}
    if any(0.1 * vdd < level < 0.9 * vdd for level in levels.values()):
        sys.exit(f"cal: a logic output ends between the rails: {levels}")
    if levels["done"] < vdd / 2 or levels["cmp_en"] > vdd / 2:
        sys.exit("cal: the search did not finish")
    code = sum(1 << bit for bit in range(5) if levels[f"d{bit}"] > vdd / 2)

    spice.simulate("cal", folder, "response", ac_deck(settings, code))
    columns = table.read_table(folder / "ac.txt", ["frequency", "gain", "gain10k"])
    low = columns["frequency"] < 3 * TONE_HZ
    centre, _ = filter.peak(columns["frequency"][low], columns["gain"][low])
    tone_gain = filter.gain_at(columns["frequency"][low], columns["gain"][low], TONE_HZ)
    high = columns["frequency"] > 3 * TONE_HZ
    centre10k, _ = filter.peak(columns["frequency"][high], columns["gain10k"][high])

    table.report(f0_error_pct=100 * (centre / TONE_HZ - 1), code=code, f0_hz=centre,
                 f0_10k_error_pct=100 * (centre10k / (10 * TONE_HZ) - 1), f0_10k_hz=centre10k,
                 tone_gain_db=20 * np.log10(tone_gain), search_ms=1e3 * printed["done_s"],
                 search_run_s=seconds)


if __name__ == "__main__":
    main()
