Crossings
=========

The sign-off corners pair the slow process with slow passives and the fast process with fast ones,
and each with one supply and temperature. The crossings that the specification's ranges also allow
were run once, outside the sign-off, with each block's shortest bench: fast and hot at low supply
(ff, bcs passives, 1.08 V, 125 C), passives against transistors (ss with bcs passives, ff with wcs
passives, each at both supplies and both temperature ends), and the two window cases of A1 in the
design review (the supply crossing, ss with wcs passives at 1.32 V and -40 C, and the MIM crossing, ss
with bcs passives at 1.08 V and 125 C). The sign-off corners are given beside them where the bench has no
sign-off row of its own.

Every figure below comes from ``make crossings`` (``benches/crossings.py`` on the configuration
``benches/crossings.toml``): srx_core extracted with its parallel units merged, every other block the
schematic. The quench table was made again on the quench as built (commit 9be2e5a, before LEN's 2 pF and
the shorter hold-off node, which leave the sawtooth as it is but move the hold-off by a few ns), and the
detector table after the detector last changed. The other tables were made before the model and its
search landed, and before the detector, the quench and the LNA's rest changed. Those changes move the input match by little (S11 at tt went from -15.7 to -15.9 dB in the sign-off runs) and do not reach the bank or the DAC's DC sweep, and the
quiet table's kicks run in CAL mode, where the ramp is held and the DAC is static, but its codes come
from the interim search of that time, which the model's search has since replaced. The tables are written by that script, and a figure that
misses its limit is marked. Corner names give the process and the passives (``ss_bcs`` is the slow
process with bcs resistors, capacitors and HBTs).

What the crossings show
-----------------------

The input match, the DAC's linearity (nominal) and the start-up search hold at every crossing. The
search found a quiet code under a loud one in all twelve cases, and in two of them the found code
settles just under 100 mV after the kick (90.7 mV at ss_bcs, 1.08 V, -40 C and 57.8 mV at ff_wcs,
1.08 V, -40 C), which is the soft part of the boundary that R3 narrowed but did not remove.

The tuning bank misses where passives and transistors cross. At ss with bcs passives and 125 C the
lowest code sits at 2.381 to 2.385 GHz, above 2.36 GHz, and at ff with wcs passives and -40 C the
highest code reaches only 2.476 to 2.480 GHz, under 2.485 GHz. The centre of the band moves by about
7.3% between these two cases and the bank spans about 10.8%, while covering the channel from both
needs about 13%. That takes capacitance steps near 2.0%, where by our estimate the top step at
ss_hot reaches the 28 MHz limit with no margin, so this stays open in ``signoff/pending``. About 1.2% of the centre's movement is temperature, mostly the gate
capacitors, which are biased at the pair's VGS and lose about 8% of their capacitance from -40 to
125 C.

The DAC opens within 2.7 ns of the QCLK rise at every crossing, rises at most 0.084 LSB above its
CAL-mode current and sags up to 0.86 LSB below it when hot. The sawtooth's share at the strobe leaves
the sign-off bounds at every crossing at 125 C (up to 0.1622 against 0.1356), as the quench section
lists. The model bench runs the gain budget with the sawtooth of the supply and MIM crossings, each at
the sign-off corner nearest it (rows gain_short_window and gain_long_window). The slicer's threshold
stays between 22 and 43 mV and its delay under 11 ns, well inside the 50 ns that DOUT allows.

Input match
-----------

.. csv-table::
   :header: corner, vdd, temp, s11_max_db

   ff_bcs, 1.08, -40, -16.41
   ff_bcs, 1.08, 125, -11.62
   ff_wcs, 1.08, -40, -13.52
   ff_wcs, 1.08, 125, -19.14
   ff_wcs, 1.32, -40, -13.83
   ff_wcs, 1.32, 125, -18.53
   ss_bcs, 1.08, -40, -13.7
   ss_bcs, 1.08, 125, -10.24
   ss_bcs, 1.32, -40, -13.51
   ss_bcs, 1.32, 125, -10.11
   ss_wcs, 1.32, -40, -16.58
   ss_wcs, 1.32, 125, -15.39

Limits: s11_max_db at most -8.

Tuning bank
-----------

.. csv-table::
   :header: corner, vdd, temp, f_low_ghz, f_high_ghz, step_max_mhz

   ff_bcs, 1.08, -40, 2.318, 2.555, 18.76
   ff_bcs, 1.08, 125, 2.349, 2.596, 19.64
   ff_wcs, 1.08, -40, 2.214, 2.48 (misses), 20.98
   ff_wcs, 1.08, 125, 2.242, 2.517, 21.86
   ff_wcs, 1.32, -40, 2.211, 2.476 (misses), 20.91
   ff_wcs, 1.32, 125, 2.238, 2.513, 21.73
   ss_bcs, 1.08, -40, 2.356, 2.605, 19.84
   ss_bcs, 1.08, 125, 2.385 (misses), 2.642, 20.66
   ss_bcs, 1.32, -40, 2.352, 2.6, 19.78
   ss_bcs, 1.32, 125, 2.381 (misses), 2.637, 20.56
   ss_wcs, 1.32, -40, 2.243, 2.521, 22.04
   ss_wcs, 1.32, 125, 2.269, 2.555, 22.85

Limits: f_low_ghz at most 2.36, f_high_ghz at least 2.485, step_max_mhz at most 28.

DAC linearity (nominal)
-----------------------

.. csv-table::
   :header: corner, vdd, temp, dnl_max_lsb, lsb_ua

   ff_bcs, 1.08, -40, 0.03905, 49.8
   ff_bcs, 1.08, 125, 0.03831, 46.93
   ff_wcs, 1.08, -40, 0.03905, 49.8
   ff_wcs, 1.08, 125, 0.03831, 46.93
   ff_wcs, 1.32, -40, 0.03064, 55.75
   ff_wcs, 1.32, 125, 0.02524, 51.2
   ss_bcs, 1.08, -40, 0.08681, 50.2
   ss_bcs, 1.08, 125, 0.1335, 44.39
   ss_bcs, 1.32, -40, 0.03596, 57.86
   ss_bcs, 1.32, 125, 0.03186, 51.75
   ss_wcs, 1.32, -40, 0.03596, 57.86
   ss_wcs, 1.32, 125, 0.03186, 51.75

Limits: dnl_max_lsb at most 0.5.

Start-up search and kicked trials
---------------------------------

The quiet bench of that time: bank code nearest 2.42 GHz, AC prediction, kicked trials at the
found code and the next. ``g_found_us`` and ``g_next_us`` are their AC net conductances.

.. csv-table::
   :header: corner, vdd, temp, bank_code, found_code, amp_found_mv, amp_next_mv, g_found_us, g_next_us

   ff_bcs, 1.08, -40, 8, 9, 0.002008, 134.7, 13.89, -49.4
   ff_bcs, 1.08, 125, 10, 20, 0.0008956, 112.8, 16.11, -22.79
   ff_wcs, 1.08, -40, 3, 9, 57.84, 172.2, -18.83, -80.61
   ff_wcs, 1.08, 125, 5, 20, 0.07166, 146.8, 3.827, -34.76
   ff_wcs, 1.32, -40, 3, 7, 0.005591, 150.9, 10.94, -60.63
   ff_wcs, 1.32, 125, 4, 17, 0.4141, 165.9, -3.38, -46.11
   ss_bcs, 1.08, -40, 10, 9, 90.74, 177.4, -21.71, -81.87
   ss_bcs, 1.08, 125, 12, 24, 0.08438, 144.8, 1.177, -25.76
   ss_bcs, 1.32, -40, 10, 6, 0.0001437, 106.4, 40.91, -28.98
   ss_bcs, 1.32, 125, 12, 20, 7.939, 191.2, -12.22, -43.07
   ss_wcs, 1.32, -40, 5, 6, 0.000149, 114.1, 34.35, -32.6
   ss_wcs, 1.32, 125, 6, 19, 3.018, 185.9, -6.723, -41.61

Limits: amp_found_mv at most 100, amp_next_mv at least 100.

Quench and sawtooth
-------------------

The quench bench (``benches/quench.py``) runs the whole front end without RF for two periods in normal
mode at the code nearest critical by the AC, with a probe in srx_core's VSS pin for the DAC's own
current and one in srx_aqg's TAIL pin for the sawtooth stage's, and reads the second period. Times are
in ns from the QCLK edges. ``t_dac_on_ns`` is the DAC's opening after the QCLK rise (where it crosses
half its CAL-mode current), ``t_hold_ns`` the hold-off from the QCLK fall to its close and
``t_sclk_ns`` the strobe's delay. ``saw_half_ns`` is where the stage reaches half of its current at
the strobe, from the QCLK rise, and ``saw_strobe_ua`` is that current in uA. ``sawtooth_ratio`` is
the same current over the DAC's CAL-mode current at the code. ``lift_lsb`` and ``lift_min_lsb`` are
the largest and smallest excess of the DAC's current over its CAL-mode current, from 3 ns after the
opening to the QCLK fall, in LSB of that code. Every figure comes from the crossing runs of commit
9be2e5a (``benches/crossings.py quench --reference``) on the extracted core.

.. csv-table::
   :header: corner, vdd, temp, t_dac_on_ns, t_hold_ns, t_sclk_ns, saw_half_ns, saw_strobe_ua, sawtooth_ratio, lift_lsb, lift_min_lsb

   ff_bcs, 1.08, -40, 1.301, 15.74, 0.07265, 45.24, 98.04, 0.1048, -0.07116, -0.1216
   ff_bcs, 1.08, 125, 1.814, 23.22, 0.06634, 41.18, 233.8, 0.1569, -0.2091, -0.3794
   ff_cold, 1.32, -40, 0.9841, 12.33, 0.0379, 43.65, 97.56, 0.1055, 0.09219, -0.03788
   ff_wcs, 1.08, -40, 1.339, 16.62, 0.07829, 53.81, 96.76, 0.1034, -0.06684, -0.1144
   ff_wcs, 1.08, 125, 1.847, 24.46, 0.07359, 48.09, 220.8, 0.1529, -0.1977, -0.3439
   ff_wcs, 1.32, -40, 0.9832, 13.01, 0.04978, 52, 96.54, 0.1044, 0.08365, -0.03516
   ff_wcs, 1.32, 125, 1.322, 20.01, 0.05019, 46.77, 228.7, 0.1622, 0.06903, -0.1125
   ss_bcs, 1.08, -40, 1.825, 20.67, 0.09443, 56.6, 92.15, 0.09548, -0.1422, -0.2021
   ss_bcs, 1.08, 125, 2.65, 29.88, 0.09291, 52.17, 234.3, 0.1434, 0.04143, -0.8593
   ss_bcs, 1.32, -40, 1.194, 14.54, 0.07477, 54.46, 91.7, 0.09502, -0.03454, -0.0818
   ss_bcs, 1.32, 125, 1.711, 22.52, 0.07627, 50.87, 239.3, 0.1508, -0.162, -0.3077
   ss_cold, 1.08, -40, 2.058, 21.92, 0.09907, 66.96, 88.19, 0.09138, -0.1289, -0.1868
   ss_hot, 1.08, 125, 2.674, 31.6, 0.09846, 60.44, 215.7, 0.1355, -0.007663, -0.7567
   ss_wcs, 1.32, -40, 1.197, 15.39, 0.08017, 64.62, 88.6, 0.09182, -0.03343, -0.07702
   ss_wcs, 1.32, 125, 1.8, 23.88, 0.08197, 59.07, 217.5, 0.1417, -0.1227, -0.2597
   tt, 1.2, 27, 1.496, 18.88, 0.07742, 53.02, 133, 0.1186, -0.06001, -0.1324

The DAC opens 1.0 to 2.7 ns after the QCLK rise, latest at the slow process and hot, and the hold-off
runs from 12.3 ns (ff_cold) to 31.6 ns (ss_hot). The sawtooth reaches half of its strobe current 41 to
67 ns into the high half.

The project row sawtooth bounds the ratio to 0.0904 to 0.1356 at the sign-off corners (1.5 times
apart), and the row lift bounds ``lift_lsb`` to 0.25 LSB. The four sign-off corners are inside, with
little room at either end (0.0914 at ss_cold and 0.1355 at ss_hot). Every crossing at 125 C is above
the upper bound:

- ff_bcs at 1.08 V: 0.1569
- ff_wcs at 1.08 V: 0.1529
- ff_wcs at 1.32 V: 0.1622
- ss_bcs at 1.08 V: 0.1434
- ss_bcs at 1.32 V: 0.1508
- ss_wcs at 1.32 V: 0.1417

No case is below the lower bound (the lowest crossing is ss_wcs at 1.32 V and -40 C, 0.0918), so over
all sixteen runs the ratio spans 0.0914 to 0.1622, 1.77 times. At 125 C the share grows with the fast
process (ff_wcs at 1.08 V is 13% above ss_hot), with bcs passives (ss_bcs at 1.08 V, 6%) and with the
higher supply (ss_wcs at 1.32 V, 5%), none of which the one hot sign-off corner sees. ``lift_lsb`` is
at most 0.092 LSB in every case, so no crossing exceeds 0.25 LSB. Below its CAL-mode current the DAC
sags by up to 0.86 LSB (ss_bcs at 1.08 V and 125 C, against 0.76 LSB at ss_hot), which no row bounds.

The model bench's two window cases take their sawtooth from these runs. ``benches/window_scales.py``
fits each crossing's ratio over the high half to its corner's by a time stretch and a size scale
(least squares), and the model bench passes them to the model as ``+saw_time`` and ``+saw_size``.

.. csv-table::
   :header: window case, crossing, corner, saw_time, saw_size

   window_short, "ss_wcs, 1.32 V, -40 C", ss_cold, 0.960, 0.986
   window_long, "ss_bcs, 1.08 V, 125 C", ss_hot, 0.841, 0.994

The RMS misfit is 0.0003 of ratio for window_short and 0.0008 for window_long, against a ratio near
0.1 at the strobe.

Buffer and detector
-------------------

``benches/blocks/detector.sp``: buffer and detector driven by a 100 mV tank tone. ``sep`` is EDO minus
EDR in mV, ``current`` the supply current in uA. This table was made again (``benches/crossings.py detector
--reference``) once the detector followers grew to 20u x 0.26u, whose larger gate takes about 4 dB of ``sep``.

.. csv-table::
   :header: corner, vdd, temp, gain, sep, current

   ff_bcs, 1.08, -40, 1.438, 17.9, 233.9
   ff_bcs, 1.08, 125, 1.137, 7.806, 222
   ff_cold, 1.32, -40, 1.513, 19.94, 254.5
   ff_wcs, 1.08, -40, 1.424, 19.07, 230
   ff_wcs, 1.08, 125, 1.122, 8.329, 218.1
   ff_wcs, 1.32, -40, 1.499, 21.22, 249.6
   ff_wcs, 1.32, 125, 1.168, 9.264, 232.7
   ss_bcs, 1.08, -40, 1.395, 18.04, 210.1
   ss_bcs, 1.08, 125, 1.115, 7.982, 205.3
   ss_bcs, 1.32, -40, 1.606, 23.25, 253.3
   ss_bcs, 1.32, 125, 1.235, 9.976, 234.2
   ss_cold, 1.08, -40, 1.381, 19.14, 206.2
   ss_hot, 1.08, 125, 1.1, 8.48, 201.4
   ss_wcs, 1.32, -40, 1.591, 24.62, 248.4
   ss_wcs, 1.32, 125, 1.219, 10.58, 229.4
   tt, 1.2, 27, 1.371, 15.14, 233.7

Slicer
------

``benches/blocks/slicer.sp``: the slicer alone on a slow EDO ramp at two common modes (0.3 and 0.5 V),
threshold in mV and SCLK-to-DOUT delay in ns.

.. csv-table::
   :header: corner, vdd, temp, vth_mv, vth_max_mv, delay_ns_cm300, delay_ns_cm500

   ff_bcs, 1.08, -40, 24.12, 26.12, 5.07, 6.47
   ff_bcs, 1.08, 125, 37.12, 37.62, 6.58, 7.18
   ff_cold, 1.32, -40, 30.62, 31.12, 3.38, 3.73
   ff_wcs, 1.08, -40, 24.12, 26.62, 4.66, 6.65
   ff_wcs, 1.08, 125, 37.12, 37.12, 5.63, 7.79
   ff_wcs, 1.32, -40, 30.62, 31.12, 3.41, 3.75
   ff_wcs, 1.32, 125, 42.12, 43.12, 4.09, 5.08
   ss_bcs, 1.08, -40, 22.12, 24.62, 8.53, 10.66
   ss_bcs, 1.08, 125, 35.62, 36.62, 7.99, 10.76
   ss_bcs, 1.32, -40, 29.12, 30.62, 4.68, 4.89
   ss_bcs, 1.32, 125, 40.62, 41.12, 5.46, 6.74
   ss_cold, 1.08, -40, 22.12, 24.62, 8.84, 10.88
   ss_hot, 1.08, 125, 35.62, 36.62, 8.06, 10.93
   ss_wcs, 1.32, -40, 29.12, 30.62, 4.8, 4.98
   ss_wcs, 1.32, 125, 41.12, 41.12, 5.49, 5.96
   tt, 1.2, 27, 31.62, 32.62, 5.17, 6.05
