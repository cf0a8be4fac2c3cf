Crossings
=========

The three sign-off corners pair slow devices with a cold, low supply and fast
devices with a hot, high one. We also ran each block's shortest bench and every
channel and core bench at the crossings that the specification's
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

Every figure below, except the comparator's, comes from `make -j6 crossings`
on the circuits of the landing before the double-sampled read, with the gyrator core from its extracted layout wherever a bench
includes it. Every channel and core bench reached its operating point from the
power-up seed (benches/powerup.ngs), and none of their run logs holds a
gmin-stepping, source-stepping or transient operating point note. The block
benches of the loop OTA and the earlier comparator solved their own operating
points from zero, and some of those did it by gmin stepping; they hold no core.
The double-sampled comparator's bench holds the core for vcm and starts from
the power-up seed too. Every
point met every row that its benches print, and the 2 mV THD stretch row too.

The comparator became double-sampled after these runs. Its own bench was run
again at every point with `make -j2 crossings-comparator@POINT` (each point
also at 0 and 70 C and at 1.08 V, which its project rows add), and every run
met every comparator row. Its table below comes from those runs. The other
tables come from the earlier single-edge comparator and were not rerun; the
sign-off run covers the three corners and both crossings for the cal bench.

The cal bench ran each point also at 0 C and at 70 C, which the project rows
f0_calibrated_fast_crossing and f0_calibrated_slow_crossing add, and the ac
bench ran each point also at 1.08 V for peak_gain_low_supply. All 17 searches
ended within -0.96% to +0.44% of the tone. The tables give each point's own
run.

Block benches
-------------

.. list-table:: Loop OTA at gm1's 8 nA tail (ota_gain bench, schematic). The plan asks for more than 60 dB and an internal pole above 200 kHz.
   :header-rows: 1

   * - Point
     - DC gain
     - Internal pole
   * - ss_cold, temp=70
     - 72.5 dB
     - 418 kHz
   * - ff_hot, temp=0
     - 70.2 dB
     - 510 kHz
   * - ff_hot, vdd=1.08
     - 64.6 dB
     - 476 kHz
   * - ss_bcs
     - 75.2 dB
     - 507 kHz
   * - ff_wcs
     - 63.6 dB
     - 504 kHz
   * - sf_hot_low
     - 68.4 dB
     - 419 kHz
   * - fs_hot_low
     - 71.9 dB
     - 428 kHz

.. list-table:: Gyrator core at code 16, load 0 A, fed by its DAC and loaded by the idle comparator (core_ac bench, extracted core). Q must lie within 6 to 11.
   :header-rows: 1

   * - Point
     - f0
     - Q
     - Peak gain
     - Least tail Vsd
   * - ss_cold, temp=70
     - 817 Hz
     - 8.20
     - 20.28 dB
     - 190 mV
   * - ff_hot, temp=0
     - 1298 Hz
     - 8.15
     - 20.33 dB
     - 120 mV
   * - ff_hot, vdd=1.08
     - 1052 Hz
     - 7.99
     - 19.92 dB
     - 202 mV
   * - ss_bcs
     - 1262 Hz
     - 8.26
     - 20.08 dB
     - 151 mV
   * - ff_wcs
     - 883 Hz
     - 7.88
     - 20.11 dB
     - 203 mV
   * - sf_hot_low
     - 1004 Hz
     - 8.17
     - 20.32 dB
     - 171 mV
   * - fs_hot_low
     - 1003 Hz
     - 8.28
     - 20.47 dB
     - 191 mV

.. list-table:: Double-sampled comparator, inputs at the core's vcm (comparator bench, schematic comparator, extracted core for vcm). The tail must keep 4 UT and the coupling ratio 10. The hold drift was under 0.00002 mV at every point.
   :header-rows: 1

   * - Point
     - Tail Vsd
     - Gain
     - Bandwidth
     - Coupling ratio
     - Decision
     - Idle current
     - Errors
   * - ss_cold, temp=70
     - 6.01 UT
     - 23.5 dB
     - 190 kHz
     - 23.7
     - 20.9 ns
     - 3.43 nA
     - 0
   * - ff_hot, temp=0
     - 5.05 UT
     - 23.8 dB
     - 272 kHz
     - 18.7
     - 23.6 ns
     - 14.73 nA
     - 0
   * - ff_hot, vdd=1.08
     - 5.41 UT
     - 21.8 dB
     - 265 kHz
     - 18.4
     - 23.3 ns
     - 45.84 nA
     - 0
   * - ss_bcs
     - 5.96 UT
     - 23.3 dB
     - 266 kHz
     - 19.6
     - 21.4 ns
     - 0.50 nA
     - 0
   * - ff_wcs
     - 5.44 UT
     - 24.0 dB
     - 193 kHz
     - 22.6
     - 21.5 ns
     - 61.77 nA
     - 0
   * - sf_hot_low
     - 5.50 UT
     - 21.9 dB
     - 263 kHz
     - 19.2
     - 21.3 ns
     - 8.70 nA
     - 0
   * - fs_hot_low
     - 5.88 UT
     - 21.8 dB
     - 264 kHz
     - 18.7
     - 23.8 ns
     - 19.97 nA
     - 0

.. list-table:: DAC with the bank and the comparator's bias input as its load (dac bench, schematic). Spans at least 30%, steps at most 2.5%.
   :header-rows: 1

   * - Point
     - Span below
     - Span above
     - Largest step
   * - ss_cold, temp=70
     - 34.6%
     - 32.4%
     - 2.18%
   * - ff_hot, temp=0
     - 34.5%
     - 32.3%
     - 2.17%
   * - ff_hot, vdd=1.08
     - 33.9%
     - 31.7%
     - 2.13%
   * - ss_bcs
     - 34.8%
     - 32.5%
     - 2.19%
   * - ff_wcs
     - 33.7%
     - 31.5%
     - 2.12%
   * - sf_hot_low
     - 34.3%
     - 32.1%
     - 2.16%
   * - fs_hot_low
     - 34.5%
     - 32.3%
     - 2.17%

Whole channel
-------------

.. list-table:: Whole channel at code 16, load -1, 0 and +1 A (ac bench, extracted core). Q 6 to 11, peak gain 18.5 to 21.5 dB.
   :header-rows: 1

   * - Point
     - f0 at 0 A
     - Q
     - Peak gain
   * - ss_cold, temp=70
     - 817 Hz
     - 8.15 to 8.17
     - 20.09 to 20.27 dB
   * - ff_hot, temp=0
     - 1297 Hz
     - 8.09 to 8.12
     - 20.04 to 20.32 dB
   * - ff_hot, vdd=1.08
     - 1052 Hz
     - 7.93 to 7.97
     - 19.49 to 19.92 dB
   * - ss_bcs
     - 1262 Hz
     - 8.19 to 8.25
     - 19.80 to 20.08 dB
   * - ff_wcs
     - 883 Hz
     - 7.80 to 7.84
     - 19.80 to 20.09 dB
   * - sf_hot_low
     - 1003 Hz
     - 8.12 to 8.15
     - 20.05 to 20.32 dB
   * - fs_hot_low
     - 1003 Hz
     - 8.23 to 8.26
     - 20.29 to 20.47 dB

.. list-table:: THD at f0, load -1, 0 and +1 A, worst load (thd bench, extracted core). At most -40 dBc, the 2 mV row a stretch.
   :header-rows: 1

   * - Point
     - 1 mV
     - 2 mV
   * - ss_cold, temp=70
     - -53.5 dBc
     - -47.8 dBc
   * - ff_hot, temp=0
     - -49.3 dBc
     - -44.0 dBc
   * - ff_hot, vdd=1.08
     - -53.7 dBc
     - -48.0 dBc
   * - ss_bcs
     - -49.9 dBc
     - -44.6 dBc
   * - ff_wcs
     - -53.3 dBc
     - -47.6 dBc
   * - sf_hot_low
     - -53.4 dBc
     - -47.7 dBc
   * - fs_hot_low
     - -53.2 dBc
     - -47.5 dBc

.. list-table:: Input noise, 900 to 1100 Hz (noise bench, extracted core).
   :header-rows: 1

   * - Point
     - Noise
   * - ss_cold, temp=70
     - 16.71 uVrms
   * - ff_hot, temp=0
     - 14.50 uVrms
   * - ff_hot, vdd=1.08
     - 16.85 uVrms
   * - ss_bcs
     - 15.10 uVrms
   * - ff_wcs
     - 16.23 uVrms
   * - sf_hot_low
     - 16.94 uVrms
   * - fs_hot_low
     - 16.99 uVrms

.. list-table:: Supply power with calibration idle (power bench, extracted core).
   :header-rows: 1

   * - Point
     - Power
   * - ss_cold, temp=70
     - 0.383 uW
   * - ff_hot, temp=0
     - 0.493 uW
   * - ff_hot, vdd=1.08
     - 0.465 uW
   * - ss_bcs
     - 0.378 uW
   * - ff_wcs
     - 0.602 uW
   * - sf_hot_low
     - 0.400 uW
   * - fs_hot_low
     - 0.403 uW

.. list-table:: CMFB phase margin, weaker loop (stab bench, extracted core). At least 45 degrees.
   :header-rows: 1

   * - Point
     - Margin
   * - ss_cold, temp=70
     - 82.8 deg
   * - ff_hot, temp=0
     - 81.6 deg
   * - ff_hot, vdd=1.08
     - 80.7 deg
   * - ss_bcs
     - 80.7 deg
   * - ff_wcs
     - 82.3 deg
   * - sf_hot_low
     - 81.0 deg
   * - fs_hot_low
     - 81.6 deg

.. list-table:: Common mode 10 ms after a supply ramp (startup bench, extracted core). At most 50 mV.
   :header-rows: 1

   * - Point
     - Error
   * - ss_cold, temp=70
     - 3.3 mV
   * - ff_hot, temp=0
     - 8.5 mV
   * - ff_hot, vdd=1.08
     - 37.5 mV
   * - ss_bcs
     - 5.2 mV
   * - ff_wcs
     - 38.1 mV
   * - sf_hot_low
     - 3.2 mV
   * - fs_hot_low
     - 6.9 mV

.. list-table:: Whole channel with the search in d_cosim (cal bench, extracted core). f0 within 4% of the tone.
   :header-rows: 1

   * - Point
     - Code
     - f0 error
   * - ss_cold, temp=70
     - 26
     - -0.96%
   * - ff_hot, temp=0
     - 5
     - -0.47%
   * - ff_hot, vdd=1.08
     - 13
     - -0.91%
   * - ss_bcs
     - 6
     - -0.81%
   * - ff_wcs
     - 23
     - 0.19%
   * - sf_hot_low
     - 16
     - 0.36%
   * - fs_hot_low
     - 16
     - 0.34%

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

10 kHz channel
--------------

`make crossings` now lists the 10 kHz benches (ota_gain10k, ac10k, thd10k,
noise10k, stab10k) as well. Only ac10k was run at the crossings for this
landing, niced beside the CI run, and only four of its seven points finished:

.. list-table::
   :header-rows: 1

   * - Point
     - 10 kHz centre, load -1 / 0 / +1 A
     - Ratio error
     - Q
     - Peak gain
   * - ss_cold, temp=70
     - 8208 / 8239 / 8208 Hz
     - +1.26 to +1.27%
     - 8.38 to 8.42
     - 20.47 to 20.66 dB
   * - ff_hot, temp=0
     - 12613 / 12690 Hz / stopped
     - -0.89 to -0.91%
     - 8.54 to 8.60
     - 20.62 to 20.91 dB
   * - ss_bcs
     - stopped at all three loads
     -
     -
     -
   * - ff_hot, vdd=1.08
     - not finished within the bench's time-out, starved beside CI
     -
     -
     -

Every stop was a power-up seed ending with too small a timestep about 0.5 ms
after en10k rose inside the seed (design note on the 10 kHz power-up seeds).
ff_wcs, sf_hot_low and fs_hot_low were not run.

Span of f0 across the DAC
-------------------------

The span bench (whole channel, extracted 1 kHz core, the 10 kHz core from its
schematic, load 0 A, calibration idle) ran at all seven points on the
circuits of commit 3c3e368 with `make crossings-span@POINT`, two at a time
beside a sign-off run. This landing adds only 10 fF of wiring on each node
of the 10 kHz core's trickle switches, which are off while en10k is high.
Every run met f0_span_low, f0_span_high and f0_step. The 10 kHz columns are
printed by the bench and judged by no row.

.. list-table:: f0 at codes 0 and 31 against code 16, and the largest step between adjacent codes over f0 at code 16. Limits 30%, 30% and 2.5%.
   :header-rows: 1

   * - Point
     - f0 at code 16
     - Below, above code 16
     - Largest step
     - 10 kHz below, above
   * - ss_cold, temp=70
     - 784.8 Hz
     - 34.67%, 32.36%
     - 2.18%
     - 34.58%, 32.27%
   * - ff_hot, temp=0
     - 1204.4 Hz
     - 34.48%, 32.11%
     - 2.17%
     - 34.26%, 31.66%
   * - ff_hot, vdd=1.08
     - 963.0 Hz
     - 32.53%, 30.67%
     - 2.06%
     - 32.50%, 30.23%
   * - ss_bcs
     - 1216.3 Hz
     - 34.65%, 32.30%
     - 2.17%
     - 34.66%, 32.32%
   * - ff_wcs
     - 802.5 Hz
     - 32.36%, 30.49%
     - 2.06%
     - 32.15%, 29.99%
   * - sf_hot_low
     - 954.9 Hz
     - 34.31%, 32.04%
     - 2.16%
     - 34.25%, 31.96%
   * - fs_hot_low
     - 944.3 Hz
     - 34.37%, 32.18%
     - 2.16%
     - 34.21%, 31.94%

Fast devices at 70 C keep the least margin above code 16 (0.5 to 0.7 points),
most of it already in the DAC's own output (31.5% above code 16 at ff_hot in
the dac bench), the rest in the mirrors between the DAC and the tails.
