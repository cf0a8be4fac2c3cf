Crossings
=========

The three sign-off corners pair slow devices with a cold, low supply and fast
devices with a hot, high one. We also ran each block's shortest bench and the
whole channel's ac and cal benches at the crossings that the specification's
ranges allow, outside CI, with `make crossings`. The points are corners of
benches/crossings.toml (which includes signoff/nonexcess.toml) or a sign-off
corner with one value moved by `--at`:

.. list-table::
   :header-rows: 1

   * - Point
     - Devices
     - Supply
     - Temperature
     - Passives
   * - ss_cold, temp=70
     - ss
     - 1.08 V
     - 70 C
     - wcs
   * - ff_hot, temp=0
     - ff
     - 1.32 V
     - 0 C
     - bcs
   * - ff_hot, vdd=1.08
     - ff
     - 1.08 V
     - 70 C
     - bcs
   * - ss_bcs
     - ss
     - 1.08 V
     - 0 C
     - bcs
   * - ff_wcs
     - ff
     - 1.32 V
     - 70 C
     - wcs
   * - sf_hot_low
     - sf
     - 1.08 V
     - 70 C
     - bcs
   * - fs_hot_low
     - fs
     - 1.08 V
     - 70 C
     - bcs

Every figure below comes from that run on the circuits of this landing, with
the gyrator core from its extracted layout wherever a bench includes it. The
ac bench also ran each point at 1.08 V, because the project row
peak_gain_low_supply sets that supply; those runs are in the ac table where
they differ from the point's own supply.

Block benches
-------------

.. list-table:: Loop OTA at gm1's 8 nA tail (ota_gain bench, schematic). The plan asks for more than 60 dB and an internal pole above 200 kHz.
   :header-rows: 1

   * - Point
     - DC gain
     - Internal pole
     - Phase at 1 kHz
     - Met
   * - ss_cold, temp=70
     - 74.4 dB
     - 255 kHz
     - 0.19 deg
     - yes
   * - ff_hot, temp=0
     - 70.4 dB
     - 304 kHz
     - 0.14 deg
     - yes
   * - ff_hot, vdd=1.08
     - 61.9 dB
     - 253 kHz
     - 0.19 deg
     - yes
   * - ss_bcs
     - 77.4 dB
     - 311 kHz
     - 0.16 deg
     - yes
   * - ff_wcs
     - 61.7 dB
     - 276 kHz
     - 0.18 deg
     - yes
   * - sf_hot_low
     - 68.8 dB
     - 256 kHz
     - 0.18 deg
     - yes
   * - fs_hot_low
     - 68.1 dB
     - 234 kHz
     - 0.20 deg
     - yes

.. list-table:: Gyrator core at code 16, load 0 A (core_ac bench, extracted core, ideal bias). Q must lie within 6 to 11 and the peak gain within 18.5 to 21.5 dB.
   :header-rows: 1

   * - Point
     - f0
     - Q
     - Peak gain
     - Least tail Vsd
     - input_ota sink Vds, pair Vsd
     - Met
   * - ss_cold, temp=70
     - 807 Hz
     - 8.40
     - 20.55 dB
     - 187 mV
     - 154 mV, 220 mV
     - yes
   * - ff_hot, temp=0
     - 1273 Hz
     - 8.47
     - 20.71 dB
     - 122 mV
     - 157 mV, 213 mV
     - yes
   * - ff_hot, vdd=1.08
     - 1002 Hz
     - 8.12
     - 20.31 dB
     - 172 mV
     - 182 mV, 108 mV
     - yes
   * - ss_bcs
     - 1255 Hz
     - 8.53
     - 20.40 dB
     - 150 mV
     - 121 mV, 306 mV
     - yes
   * - ff_wcs
     - 834 Hz
     - 8.03
     - 20.46 dB
     - 175 mV
     - 191 mV, 129 mV
     - yes
   * - sf_hot_low
     - 985 Hz
     - 8.45
     - 20.68 dB
     - 169 mV
     - 170 mV, 141 mV
     - yes
   * - fs_hot_low
     - 975 Hz
     - 8.42
     - 20.80 dB
     - 181 mV
     - 166 mV, 188 mV
     - yes

.. list-table:: Comparator (comparator bench, schematic, node B held at 0.65 V). The plan asks for a preamplifier gain near 20 (26 dB) and a bandwidth above 50 kHz.
   :header-rows: 1

   * - Point
     - Gain
     - Bandwidth
     - Decision
     - Idle current
     - Errors
   * - ss_cold, temp=70
     - 22.4 dB
     - 588 kHz
     - 10.4 ns
     - 2.1 nA
     - 0
   * - ff_hot, temp=0
     - 23.3 dB
     - 729 kHz
     - 8.9 ns
     - 22.2 nA
     - 0
   * - ff_hot, vdd=1.08
     - 21.0 dB
     - 711 kHz
     - 11.2 ns
     - 38.0 nA
     - 0
   * - ss_bcs
     - 21.7 dB
     - 723 kHz
     - 16.3 ns
     - 0.25 nA
     - 0
   * - ff_wcs
     - 23.1 dB
     - 593 kHz
     - 8.7 ns
     - 64.0 nA
     - 0
   * - sf_hot_low
     - 21.0 dB
     - 714 kHz
     - 12.2 ns
     - 7.5 nA
     - 0
   * - fs_hot_low
     - 20.9 dB
     - 710 kHz
     - 11.8 ns
     - 15.1 nA
     - 0

The preamplifier gain is 21 to 23 dB at the crossings rather than 26 dB. Its
loads were lowered to keep the pair out of triode at ff_wcs, where the first
run gave 10.7 dB, and its pair was narrowed against gate leakage (design notes
on the preamplifier's headroom and its gate leakage). The latch's offset then
reaches node B divided by 11 to 14 instead of 20, which the offset bench counts.

.. list-table:: DAC over all codes (dac bench, schematic). Limits: at least 30% below and above code 16, steps at most 2.5%.
   :header-rows: 1

   * - Point
     - Span below
     - Span above
     - Largest step
     - Met
   * - ss_cold, temp=70
     - 34.6%
     - 32.4%
     - 2.18%
     - yes
   * - ff_hot, temp=0
     - 34.5%
     - 32.3%
     - 2.19%
     - yes
   * - ff_hot, vdd=1.08
     - 33.9%
     - 31.7%
     - 2.15%
     - yes
   * - ss_bcs
     - 34.8%
     - 32.6%
     - 2.20%
     - yes
   * - ff_wcs
     - 33.8%
     - 31.5%
     - 2.14%
     - yes
   * - sf_hot_low
     - 34.3%
     - 32.1%
     - 2.16%
     - yes
   * - fs_hot_low
     - 34.6%
     - 32.3%
     - 2.17%
     - yes

Whole channel
-------------

.. list-table:: Band-pass response at code 16 (ac bench, extracted core), over load_a = -1, 0, +1 A. Q within 6 to 11, peak gain within 18.5 to 21.5 dB.
   :header-rows: 1

   * - Point
     - f0 at 0 A
     - Q
     - Peak gain
     - Met
   * - ss_cold, temp=70
     - 813 Hz
     - 8.35 to 8.39
     - 20.36 to 20.54 dB
     - yes
   * - ff_hot, temp=0
     - 1292 Hz
     - 8.32 to 8.38
     - 20.35 to 20.63 dB
     - yes
   * - ff_hot, temp=0, 1.08 V
     - 1270 Hz
     - 8.38 to 8.40
     - 20.34 to 20.61 dB
     - yes
   * - ff_hot, vdd=1.08
     - 1026 Hz
     - 7.96 to 8.01
     - 19.76 to 20.19 dB
     - yes, and at least 19 dB (peak_gain_low_supply)
   * - ss_bcs
     - 1258 Hz
     - 8.44 to 8.51
     - 20.12 to 20.39 dB
     - yes
   * - ff_wcs
     - 865 Hz
     - 7.80 to 7.87
     - 20.00 to 20.30 dB
     - yes
   * - ff_wcs, 1.08 V
     - 843 Hz
     - 7.81 to 7.86
     - 19.64 to 20.06 dB
     - yes
   * - sf_hot_low
     - 998 Hz
     - 8.32 to 8.37
     - 20.34 to 20.61 dB
     - yes
   * - fs_hot_low
     - 984 Hz
     - 8.35 to 8.37
     - 20.61 to 20.78 dB
     - yes

f0 at code 16 spans 813 to 1292 Hz (-19% to +29%), inside the DAC's reach
around code 14.

.. list-table:: Calibration (cal bench, search in d_cosim against the whole channel with the extracted core, then .ac at the found code with cmp_en low). f0 must end within 4% of the tone.
   :header-rows: 1

   * - Point
     - Found code
     - f0 error
     - Met
   * - ss_cold, temp=70
     - 27
     - +0.33%
     - yes
   * - ff_hot, temp=0
     - 5
     - -0.93%
     - yes
   * - ff_hot, vdd=1.08
     - 15
     - +0.57%
     - yes
   * - ss_bcs
     - 6
     - -1.10%
     - yes, after the fix below
   * - ff_wcs
     - 24
     - -0.05%
     - yes
   * - sf_hot_low
     - 16
     - -0.17%
     - yes
   * - fs_hot_low
     - 17
     - +0.50%
     - yes

At ss_bcs the search ended at code 6, and the .ac at that code then found no
operating point ("trouble with node iref"). The comparator output of that deck
drove nothing. With the logic's input on it (one sg13g2_buf_1), as every other
channel deck has through the bench fixture, the same deck found its operating
point by dynamic gmin stepping, and both cal decks now carry that load. The
ss_bcs row above is the rerun with the load
(`signoff sim benches/crossings.toml cal --corner ss_bcs --samples 0`). The
other six points ran before the change.

Codes 5 and 27 at the fast cold and slow hot points leave 5 and 4 codes of
the DAC's range unused.

Earlier runs
------------

Runs at further points on earlier versions of the circuits are kept in the
design notes, with their figures:

- input_ota at ff, sf and fs with 1.08 V at 0 and 70 C, and ss at 1.08 V and
  70 C (ac bench), in the note on input_ota's headroom. sf at 1.08 V and 70 C
  gave 17.11 dB at -1 A before the fix, under 18.5 dB.
- gm3 at fs with 1.08 and 1.32 V at 70 C, and fs at 1.08 V and 0 C (ac and
  thd benches), in the note on gm3's sinks in triode. fs at 1.08 V and 70 C
  gave 22.1 dB, over 21.5 dB, before the fix.
- the comparator at ss 1.08 V 70 C, ff 1.32 V 0 C and ff 1.08 V 70 C with
  wcs passives (comparator bench), in the note on the preamplifier's
  headroom. ff_wcs gave 10.7 dB of preamplifier gain before the fix.
- THD at ff and fs on a 1.08 V supply at 70 C and fs at 1.32 V and 70 C
  (thd bench), in the note on THD under load. Every one met -40 dBc.
