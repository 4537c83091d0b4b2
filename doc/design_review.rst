Design review
=============

The plan of SRX was reviewed before any circuit was drawn. Each finding below is a concrete case that
breaks the plan, with the fix that was taken and the run that shows it. Cases A1 to A4 came from a
second reading of the plan and the specification. Cases P1 and P2 were found while the blocks were
wired together, R1 to R5 in a reading of the first whole circuit's netlists, waveforms and sign-off
run, G1 to G5 in a review of the plan for the drawn core and the model, D1 to D3 while the core was
drawn, and M1 to M4 in the model's first runs. V1 to V5 came from a reading of the third landing (the
drawn core, the model, the search and the flow), W1 to W5 from a review of the plan for the quench and
the calibration against the landed design's parameter tables, and T1 to T6 while the calibration was
built. X1 to X6 came from a reading of the fourth landing, Y1 to Y3 from a review of the plan for the drawn
signal path, and S1 to S7 were met while the LNA, buffer, detector and slicer were drawn. Figures named "CI" come from the CI
run of the commit that the README names, and every one says whether it comes from the model, the
schematic or the extracted blocks.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - F1
     - The search judged quiet by the data slicer, whose 20 to 40 mV threshold trips at 58 to 114 mV of
       tank over temperature. A code settling at 85 mV would be cleared, or one at 105 mV kept.
     - blocks quiet_found, loud_next
     - Every trial is the specification's own test: kick, then the tank amplitude 1 us later against
       100 mV. The slicer only slices data.
     - The quiet bench at every corner (search on the model, kicks on transistors). The search bench's
       F1 case, a code whose tank settles at 81 mV, between the slicer's trip (63 mV of tank) and
       100 mV, must count as quiet (model).
   * - F2
     - A one's carrier lasted through its own quench, so the passive tank still held about 3.4 mV at
       -55 dBm and a following zero regenerated to full swing.
     - blocks ook_tt, ook
     - A bit period runs from strobe to strobe, quench first and regeneration second. QCLK is low in
       the first half of every period.
     - The ook bench: one leading zero and 10110010, which has three one-to-zero steps, decided at
       every strobe.
   * - F3
     - The highest quiet code can lie 2.3% (tt) to 5% (ff_cold) above critical. Over a 100 ns window
       the noise of a zero then reaches about 30 mV rms, a BER floor above 1e-3.
     - blocks sens
     - The DAC is on only in the later part of the high phase, opened by the ramp crossing an inverter
       threshold. The push through critical grows with the DAC current (M1, M2).
     - Rows gain_bottom_one and gain_top_zero of the model bench at every corner. The top of the
       interval is the tail current whose kicked tank reaches 100 mV at 1 us, the bottom one DAC step
       lower. CI: the one clears the threshold by 9.9 (ss_hot) to 62 mV, and the zeros hold at tt,
       ss_cold and ss_hot, but at ff_cold they read as ones at 0.0185 against 1e-4 (listed, M2).
   * - F4
     - A 5% model error near 100 mV flips the quiet verdict at about one corner in two.
     - blocks quiet_found, loud_next
     - The model's large-signal conductance comes from driven transients of the loaded core, and its
       settled amplitude near 100 mV must agree within 1%.
     - Row model_next: the model's amplitude at the code above the found one, in the verdict window,
       against the kicked transistors, within 1%. CI: 0.02 to 0.47%. The quiet bench prints both
       amplitudes at both codes.
   * - F5
     - The plan put 1.4 mV on the tank from the kick. A 1 ns pulse spans 2.4 carrier cycles, so the
       tank gets about 0.18 mV.
     - degrades the model's agreement
     - Figure corrected. The model injects the kick's projection at the tank frequency.
     - The quiet bench prints ``kick_amp_mv``, the transistors' tank amplitude 5 to 25 ns after the
       kick, beside ``kick_projection_mv`` (CI at tt: 0.159 and 0.163 mV). A test of the model
       checks the projection, and row model_next checks the kicked amplitude 1 us later.
   * - F6
     - A trial had no kick and no quench, so a noiseless model found every code quiet and returned
       31, and code 0 was never tried.
     - blocks quiet_found, loud_next
     - Every trial of ``rtl/srx_search.sv`` quenches the tank for a period, kicks it at its code and
       takes the verdict 1 us later. The search flags code 0 loud and code 31 quiet, and every bench
       fails on either flag.
     - The search bench's F6 cases: every code loud, every code quiet, and the boundary under each
       bit (highest quiet codes 0, 1, 3, 7, 15, 16 and 30), each checked against a sweep of every
       code on the model. Row search_bench (Verilator) and the planted fault that keeps a loud
       trial's bit (28 failed checks in CI).
   * - F7
     - The pedestal had no switch and ran through the quench, costing 0.27 mW and slowing the quench
       sixfold at ff_cold.
     - degrades margin
     - The pedestal is switched with the DAC by its own line, DP.
     - The power row of the ook bench.
   * - F8
     - The ook run ended at the last strobe, so the last decision was never settled.
     - blocks ook_tt
     - The run goes to 1.85 us and DOUT is read 10 ns after each strobe.
     - The ook bench.
   * - F9
     - With 2 kohm of rppd (input Q 6.2), rppd at 1.12 times and cap_cmim at +-10% give -7.5 dB at
       ss_hot.
     - blocks s11
     - About 1 kohm (input Q 4.4, gain 4.5), with more LNA current to win the gain back.
     - The s11 row at every corner.
   * - F10
     - The CPU budget left out the fault reruns and builds. The ook run needs 5 ps steps, and an
       interim search of five kicked runs would overrun 30 minutes at one corner.
     - degrades the CI limit
     - ook runs trapezoidal at 5 ps and kicks at 20 ps. The search runs on the model, so the only
       kicked transistor runs are the found code and the next, in the quiet bench.
     - Each command bench prints ``cpu_s``. The README records every bench's CPU time, the sum and
       the CI wall time.
   * - F11
     - Meeting the -65 dBm stretch leaves 10 dB of excess at -55 dBm, which widens the band with a
       BER below 1e-3 past 15 MHz.
     - minor (stretch rows)
     - Recorded. The bandwidth stretch needs about 10 dB of rejection at +-7.5 MHz.
     - Rows sens_stretch and bw_stretch of the model bench. CI: sensitivity -64.5 (ss_hot) to
       -74.4 dBm, so the -65 dBm stretch misses at ss_hot alone, and the band with a BER under 1e-3
       at -55 dBm is 44 to 195 MHz wide against 15 MHz (model, noise estimate).

Second reading of the plan
--------------------------

Each case was checked with the shortest run that shows it. The runs are named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - A1
     - The ramp current comes from IREF, so the window opens at C_ramp times the inverter threshold
       (about VDD/2) over the current. The sign-off corners pair +10% MIM with 1.08 V and -10% with
       1.32 V, so every row sees about the same window. A slow part at 1.32 V, or a fast part at
       1.08 V, does not. The quench block bench (schematic, phase logic and ramp) gives a window of
       52.6 ns at tt, 42 ns at ss with wcs passives and 1.32 V, and 61 ns at ff with bcs passives and
       1.08 V, at both -40 and 125 C.
     - threatens sens at the crossings
     - The present window reference is kept, because the model shows it sufficient. The window
       opens when the ramp reaches a fraction of VDD, at C V / I, so each crossing is its nearest
       sign-off corner with the opening scaled: by 1.32/1.08 at ss_cold for the supply, and by 0.9/1.1
       at ss_hot for the MIM. Both gain-budget cases hold there. With the faster ramp of M2 the
       quench bench gives 82 to 100 ns of window over the crossings, and the scaled openings give 85
       and 102 ns.
     - Rows gain_short_window (ss_cold) and gain_long_window (ss_hot), one and zero each, of the model
       bench. Since the DAC opens at the QCLK rising edge, the two cases scale the sawtooth's table by
       each crossing's own, fitted by ``benches/window_scales.py`` from the crossings' quench runs (W3).
       The quench bench ``benches/quench.py`` at the crossings (``doc/crossings.rst``).
   * - A2
     - The slicer threshold is untrimmed and only the dnl row runs mismatch. With 20 fixed seeds the
       detector and its replica show 4.4 mV of offset (1 sigma, schematic, tt), and the slicer about
       2.9 mV, so about 5.2 mV together. The threshold is 22 to 37 mV over the corners, so a 3-sigma
       part trips anywhere from about 6 to 52 mV.
     - threatens sens
     - Measured, then fixed. The threshold bench draws 30 fixed seeds of bias, detector, replica and
       slicer at every corner. With 10u x 0.13u followers the detector's offset was 5.0 mV of sigma,
       and at ss_cold the lowest sample was 5.39 mV. The followers are now 20u x 0.26u: sigma 4.2 to
       4.3 mV, the lowest sample 11.0 mV (ss_cold), sigma over mean at most 0.186. The model moves the
       threshold by 3 sigma either way, with sigma estimated from the kit's mismatch of each device.
     - Rows threshold, threshold_spread, threshold_mean (schematic), and sens_threshold_low and
       sens_threshold_high of the model bench. CI: -62.5 dBm (ss_hot, threshold high) to -76.9 dBm
       (model, noise estimate).
   * - A3
     - A capacitance-only extraction cannot change the result of a DC sweep, so the extracted dnl row
       would repeat the schematic whatever the source rail's resistance does to the units. Three ohm
       of rail to the 16-unit bit costs about 0.64 LSB at the 15 to 16 step.
     - blocks dnl on the extracted core
     - Fixed. ``signoff/srx_core.toml`` extracts the drawn core with its wire resistance
       (``parasitics = "rc"``, 2121 resistors) and runs dnl_core, the DAC of the core alone with its
       VBD diode, on it. The front end's transient and AC benches take the capacitance of the same
       extraction with the parallel units merged.
     - Row dnl_core at every corner, 30 seeds (worst 0.290 LSB at ss_cold in the CI run, extracted
       rc).
   * - A4
     - The specification holds DNL under mismatch at the worst corner, but the dnl row draws its 30
       samples at tt only. At -40 C the unit's overdrive falls, so the same threshold mismatch costs
       more there.
     - could hide a dnl miss
     - Fixed. The project's own row ``dnl_corners`` draws the same 30 fixed seeds at ss_cold, ss_hot
       and ff_cold. Each sample sweeps all 32 codes in one ngspice run, about 5 s of CPU.
     - Rows dnl and dnl_corners on the extracted core, and dnl_core on the drawn core alone.

Found while wiring the blocks
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - P1
     - The block table gives srx_aqg no port for the ramp voltage that srx_phase must read, and no
       control input for its reset switch.
     - blocks the quench timing
     - The ramp is one net. srx_aqg holds the ramp capacitor, its charging source and the
       transconductor, and its RAMP port is the capacitor's top plate. The reset switch is the
       open-drain output on srx_phase's RAMP port, and srx_phase's RAMPV port senses the same net.
       Port orders are as in the block table.
     - Every run of srx_top. The quench as built has no window threshold, and srx_phase no longer
       senses RAMP (W1).
   * - P2
     - Just above critical the oscillation settles at a small amplitude. At tt the first loud code
       settles at 100.3 mV, so loud_next holds by only 0.3 mV, and at ss_cold the found code itself
       runs a steady 60.8 mV oscillation after the kick.
     - threatens ook at the corners
     - Taken up as R3 below.
     - The quiet bench at every corner.

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R1
     - The quench started at the strobe, so EDO fell while the slicer (9 to 11 ns at the ss corners)
       was still deciding, and a one was judged below its level at the strobe.
     - threatens sens
     - Measured first. With the quench at the strobe the fall cost 1.9 to 3.2 mV of threshold
       (``benches/blocks/decision.sp``, tank tone into buffer, detector and slicer), far less than
       feared, because a one near threshold sits only about 30 mV above rest and EDO falls slower
       there. Mended all the same: srx_phase holds the DAC and the ramp on for 9 to 24 ns after
       QCLK falls (a long PMOS charging a small MIM, then three inverters), so the tank and EDO stand
       still until the decision is in. The cost is now 0.04 to 0.06 mV (CI run). The hold-off added
       about 0.06 mW at tt, and the power there is 1.39 mW with the tuned core of R3.
     - Row decision_fall at every corner (threshold bench, nominal run), within plus and minus 1 mV.
   * - R2
     - DOUT was read 10 ns after the strobe while the slicer takes up to 11 ns at ss.
     - threatens ook at ss
     - DOUT is read at the next QCLK rising edge, 100 ns after the strobe, and the pattern runs to
       1.905 us. The ook bench prints the worst SCLK-to-DOUT delay from unsampled edges: 3.2 to
       6.8 ns over the corners in the CI run.
     - Row dout_delay (at most 50 ns) at every corner.
   * - R3
     - The boundary between quiet and loud codes was soft: the first loud code at tt settled at
       100.3 mV, and at ss_cold the found code settled at 60.8 mV.
     - threatens quiet_found and loud_next at the model's code
     - The cause was the pair's own square-law compression. In settled kicked runs TAIL moved by only
       2 to 6 mV and the DAC current stayed within 0.1% of rest, while the settled amplitude followed
       about 12.8 mV per square root of uS of excess conductance at tt. The pair went from 48u x 0.3u
       to 12u x 0.13u (about 0.25 V of overdrive at critical, 19 to 30 mV per square root of uS), the
       pedestal from six to ten units and the VBD line from 5 to 7.5 uA, which stays in srx_bias
       outside the drawn core. The first loud code now settles at 120 to 184 mV, and in the CI run it
       reads 114.9 to 183.7 mV at 1 us while the found code reads at most 13.9 mV. The 200 mV aim is
       not met, because the kick only needs about 17.5 uS of excess to pass 100 mV in 1 us and
       settling at 200 mV there would need about 0.65 V of overdrive. Listed in
       ``signoff/pending``.
     - The quiet bench prints the AC net conductance and the predicted and kicked amplitudes of the
       found and next codes at every corner (extracted core), and the crossings run it at twelve
       more cases.
   * - R4
     - One sign-off run took about 290 CPU-minutes, past a two-core machine's 120 minutes.
     - blocks landing on a small machine
     - One switch and one pair of pull-downs a bank bit, one switch a DAC bit and one source
       instance with m = 2^k a DAC bit (28 MOS in the core, from 113). The pattern run at ss_cold
       fell from 3213 to 1363 s of CPU. Kicked trials start at the code that the AC net conductance
       predicts quiet, so two suffice at every corner. Magic's extraction keeps every drawn unit
       (202 MOS), so the front end simulates a netlist with the parallel units merged and the
       shorted dummies dropped (28 MOS, every capacitor kept), which signoff matches against the
       schematic. dnl_core sweeps the code in one DC sweep, and a mismatch sample of the threshold
       bench takes its threshold alone. The CI run of 0cd118e used 137 CPU-minutes in all, and the
       longest bench at one corner (ook) 21.5, so a two-core machine would need about 79 minutes.
     - The CPU table in the README, from the CI run.
   * - R5
     - srx_core.sp was written by a generator script.
     - style
     - Written by hand with the reason for each size beside the device. The generator is removed, and
       the layout script is the one place that knows where the units go.
     - Reading.

Review of the plan for the drawn core
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - G1
     - The model's parameter runs repeat in every bench that needs a found code, the search bench and
       both new faults rerun them, and a slicer sigma from 30 full seeds would repeat inside the
       model: 260 to 310 CPU-minutes in all.
     - blocks landing on two cores
     - The search bench runs on parameter sets in ``tests/cases/search/``. The LNA fault aims at
       sens_tt, a model row at tt alone. The model's slicer sigma is a linear estimate from one
       operating point and a bisection per device group, and the parameter runs take about 100 to
       140 CPU-seconds a corner. The front end simulates the extracted core with its units merged,
       and the quiet bench kicks the loaded core without the phase logic and the slicer.
     - The CPU table in the README.
   * - G2
     - With 200 CPU-minutes and 40-minute benches, two cores can take 120 minutes before pip, pytest
       and builds.
     - blocks the 120-minute limit
     - At most 180 CPU-minutes in all and 30 per bench. The README records each bench's CPU, the
       sum and the two-core bound.
     - The CPU table in the README and the CI wall time.
   * - G3
     - Keeping the first core's sizes fails at tt, and a margin measured on the schematic moves once
       the core is extracted, because the bank code is chosen again.
     - blocks quiet_found at tt
     - The boundary was made crisper before the core was drawn (R3), and the code grid's lever, the
       VBD current, stays in srx_bias. Extraction moved the band down by about 3.5%, which the fixed
       MIM (17.4 um to 16 um) took back. Every quiet row holds on the extracted core.
     - The quiet bench at every corner on the extracted core.
   * - G4
     - The DAC fault patched a file that R4 and R5 rewrote, and a schematic-only slip no longer
       reaches an extracted simulation.
     - the faults check fails
     - The fault makes DAC bit 4 one unit short in both srx_core.sp and the layout script's size
       table, with a build that redraws and re-extracts, so LVS still matches and the extracted DAC
       is short.
     - The faults of both configurations: dnl in ``srx.toml``, dnl_core_nominal in
       ``srx_core.toml``.
   * - G5
     - The new locked file would arrive before the configuration that includes it.
     - blocks every landing before the layout
     - The lock copy and ``signoff/srx_core.toml`` landed first, with the layout empty and dnl_core
       pending.
     - signoff's lock check.

Found while drawing and extracting the core
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - D1
     - With the larger DAC unit, code 16 lies five to nine codes above critical at the fast corners,
       where the s11 bench held it. The tank's conductance is negative there, so AC linearised an
       operating point that the circuit never rests at, and S11 read -7.94 dB at ff with bcs
       passives, 1.08 V and 125 C.
     - blocks s11 at a crossing
     - The s11 bench holds the DAC at code 0 with the pedestal on, below critical at every corner
       (-11.6 dB at that crossing, -15.7 to -16.4 dB at the four corners).
     - Row s11, and the crossings.
   * - D2
     - At the passives-against-transistors crossings the band does not cover 2.36 to 2.485 GHz
       (f_low 2.385 GHz at ss with bcs passives and 125 C, f_high 2.476 GHz at ff with wcs passives
       and -40 C). Part of the centre's spread is the gate capacitors, biased at the pair's VGS,
       whose capacitance falls about 8% from -40 to 125 C.
     - open at the crossings
     - None yet. Covering both with the 4-bit bank needs about 2.0% capacitance steps, where the top
       step at ss_hot reaches the 28 MHz limit with no margin. Listed in ``signoff/pending``.
     - ``doc/crossings.rst``.
   * - D3
     - Off bank bits float at DC, because their pull-downs share the bit's gate line. At bank code 0
       the extracted bank nodes became resistor chains with no DC path, and every operating point of
       dnl_core at ss_cold fell back to gmin stepping.
     - slows dnl_core
     - The bench holds bank code 15, where the pull-downs hold every bank node and the DAC current is
       the same. In the front end the floating nodes only carry RF.
     - dnl_core's CPU time in the README.

Found in the model's first runs
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - M1
     - The DAC's units leave triode when the window opens, and their gate charge lifted VBD (1 pF) by
       about 32 mV, so at tt the DAC gave about 5 LSB more than its CAL-mode current at the opening,
       decaying to about 1 LSB at the hold. The ramp's transconductor added only 7 to 49 uA. The push
       through critical was an accident of the bias line.
     - threatens sens and F3
     - The model takes the whole measured tail current of the window, beyond the CAL-mode current,
       from a quench transient at each corner. The lift is now sized on purpose (M2).
     - The model's quench group (``benches/params.py``), and every model row.
   * - M2
     - With that push, ss_hot lacked gain (a one at the bottom of the interval 5.6 mV under the
       threshold, sens_threshold_high -57.8 dBm) and ff_cold had too much (zeros at the top of the
       interval read as ones at 0.14). The ramp-driven transconductor gives 85 uA at ff_cold and
       19 uA at ss_hot, the wrong way round, and no push of a fixed size meets both corners.
     - blocks sens_threshold_high, gain_bottom_one, gain_top_zero
     - VBD's decoupling went to 2 pF, so the lift is a fraction of the units' overdrive and grows with
       the DAC current, and the ramp capacitor to 11 um square, so the window opens about 24 ns in.
       The transconductor stays at an eighth of its W/L as the ramp's share of the push. Every row
       holds except the zeros at ff_cold (0.0185), listed with six recorded attempts.
     - Rows gain_bottom_one, gain_top_zero, sens_threshold_low and sens_threshold_high at every corner.
   * - M3
     - The detector followers that met the threshold rows (A2) take about 2 dB more tank amplitude to
       reach the threshold, and with the first quench sensitivity at ss_hot fell to -60.25 dBm.
     - threatened sens at ss_hot
     - The quench of M2 gives ss_hot its margin back (-64.5 dBm in CI).
     - Row sens at every corner, and threshold_tank (stretch).
   * - M4
     - The window cases of A1 were first fixed at 53 and 80 ns. Once the ramp was made faster the
       corner's own window was about 90 ns, so the cases no longer stood for any crossing.
     - would hide an A1 miss
     - The cases scale the corner's own opening as the ramp scales (A1).
     - Rows gain_short_window and gain_long_window.

Review of the third landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - V1
     - The push through critical was a step rather than a sawtooth. In the model's quench table at tt
       the DAC opened 24.7 ns into the high half at 3.8 LSB (195 uA) above its CAL current, lifted by
       VBD, and decayed with about 30 ns to 0.8 LSB at the strobe, while the ramp's transconductor
       gave 4 uA. The tank went from passive straight into growth, so the BER stayed under 1e-3 at
       -55 dBm over 44 to 195 MHz of carrier offset (model), where the reference design has 11 MHz.
     - the specification's technique; bw_stretch, gain_top_zero, sens_stretch
     - The quench now follows the reference design. The DAC opens at the QCLK rising edge at code D,
       and dummy units on VBD take back the gate charge that its units release, so it holds its CAL
       current through the window (Q-enhancement). The push comes from a sawtooth mirror in srx_aqg
       whose stage rises through critical on top of the DAC, sized against the DAC current as in W1.
       CI run of 24279fc: lift_lsb -0.13 to +0.12 LSB (extracted core), and the band 19 to 30.25 MHz over the
       corners (model), where ff_cold misses the project's 30 MHz by one step of its bracket and is listed.
     - Rows lift, sawtooth and bw of the model bench at every corner (CI run).
   * - V2
     - Only the model showed the band, so a selectivity that the transistors do not have could pass.
     - a selectivity that only the model shows
     - The ook bench at tt runs one short transient of the whole front end with the carrier 10 MHz
       above the found code's resonance and one 10 MHz below, and compares the detector's one/zero
       separation with the noiseless model's on the same bits. A hand run at 14 MHz, near the band's
       edge at tt, gave 0.95 and 2.42 dB. On earlier circuits, near the response's first null at 15 MHz,
       the two parted by up to 12.6 dB (see "Design failures"), so the row holds the main lobe.
     - Row agree_offset (ook bench at tt, the larger of the two sides, within 3 dB). CI run of 24279fc:
       0.59 dB.
   * - V3
     - The datasheet and the README named different sources for the same figure. The datasheet said
       schematic for s11 where the README said the LNA was loaded by the extracted core, ook and power
       named none, and the flow rows said nothing.
     - misleads the IP's user
     - One wording for each source in both documents. The locked rows of the specification describe
       their netlist as the schematic, and the datasheet's table prints those descriptions, so both
       documents state that the netlist of every front-end row holds the merged extracted core.
     - Reading of both documents against the final sign-off run.
   * - V4
     - CPU time depends on the machine. The same commit took 152 CPU-minutes in the README's run and
       224 on a 2.0 GHz Xeon (38 minutes on eight cores), where ook took 30.3 CPU-minutes a corner
       against its cap of 30.
     - threatens CI on a slower machine
     - The README gives the processor model with every CPU figure, and no change lengthens the
       pattern run.
     - The CPU table in the README (CI run).
   * - V5
     - On the chip the search's verdict would come from the slicer in CAL mode, which trips at 57 to
       116 mV of tank over the corners, not at 100 mV. A search on silicon can then land one code off
       the benches' code, where the gain budget was never shown.
     - threatens sens on silicon
     - The slicer gives the verdict: srx_cal wires DOUT to srx_search's loud, read at the QCLK rising
       edge 1 us after the kick, half a period after the strobe. The model bench runs the search with
       the slicer's decision in CAL mode (the model's detector and slicer) at its threshold 3 sigma
       below and above nominal, and at the code that each search finds takes the sensitivity and the
       gain budget with that same threshold, because the same slicer slices the data. In the CI run of
       6f54446 every such search found the code of the 100 mV search, the one at -60 dBm cleared the
       shifted threshold by 9.5 mV or more, and the zeros at the slicer's flip read as ones at 6.7e-5
       at most (ff_cold, threshold 3 sigma low).
     - Rows verdict_sens_low and _high, verdict_one_low and _high, verdict_zero_low and _high (model
       bench at every corner, CI run), and the model's tests of the slicer's search
       (``tests/test_slicer_verdict.py``).

Review of the plan for the quench and the calibration
-----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - W1
     - A sawtooth sized in DAC LSBs does not follow the critical current. One LSB is 2.9% of it at
       ss_hot and 5.6% at ff_cold (28 and 71 uS of tank conductance), so ss_hot, whose LNA and
       detector are weakest, would get the smallest push and ff_cold, whose zeros already fail at the
       top of the interval, the largest. A row that bounds the peak in LSB would also pass a shape that
       tracks nothing.
     - threatens sens at ss_hot and gain_top_zero at ff_cold
     - The stage's fingers have the W/L of 9% of the DAC's bits, and D[4:0] enables them, so at the
       strobe the stage gives a share of I_DAC(D). The sawtooth is a mirror whose input diode matches
       the VBD diode's current density, so the share holds over the corners. The fingers are 0.35u long
       and lose more to velocity saturation where mobility is high, which gives ss_hot, with the
       weakest LNA and detector, the largest share: 0.091 to 0.133 of I_DAC(D) in the CI run of 24279fc,
       within the row's 1.5
       times. An equal share left ss_hot's one at -60 dBm 6.5 mV under the threshold (see "Design
       failures"). RAMP is held at VSS in the quench and in CAL mode, so the stage is off outside the
       window. At ss_hot the stage and the DAC share TAIL's headroom.
     - Row sawtooth at every corner (model bench, CI run), and the quench bench at the crossings
       (``doc/crossings.rst``), where the six cases at 125 C exceed the row's upper bound (listed in
       ``signoff/pending``).
   * - W2
     - The model held its frequency frame at f0 of code D, while the sawtooth's current lowers the
       resonance by 0.58 to 0.94 MHz a code. A frame 2 to 3 MHz off at a band edge that falls 5 to
       16 dB over 15 MHz costs about 1 to 5 dB, against the 3 dB of agree_offset.
     - threatens agree_offset and bw
     - The model interpolates f0 and c_tank against the tail current, so its frame follows the
       sawtooth. agree_offset compares the model with the transistors on both sides of the channel.
     - Row agree_offset at +10 and -10 MHz (ook bench at tt, CI run), and the model's tests with a
       tail current ramping at a known rate and a tank parked at a known conductance
       (``tests/test_model.py``).
   * - W3
     - The window rows stood for the crossings by scaling when the DAC opens. Once the DAC opens at
       the QCLK rising edge that scaling means nothing, while the sawtooth's slope spreads 1.45 times
       over the crossings against 1.06 times over the sign-off corners.
     - the crossings lose their gain cover
     - The window rows stretch and scale the corner's sawtooth table by the crossing's own, fitted by
       least squares (``benches/window_scales.py``) from the crossings' quench runs: 0.960 in time and
       0.986 in size for the supply crossing at ss_cold, 0.841 and 0.994 for the MIM crossing at ss_hot.
       The crossings' quench table is made again with the new quench. The detector's bench contains
       neither srx_phase nor srx_aqg, so its table stands.
     - Rows gain_short_window and gain_long_window (model bench, CI run), and the quench table of
       ``doc/crossings.rst`` (crossing runs of 9be2e5a).
   * - W4
     - The tuning loop as first planned ran at a code above the found one before the search had found
       any, and its row asked for the nearest code, while any error of the estimate picks the far code
       near a midpoint between two codes. At the top code the small-signal resonance alone lies 3.9
       (ss_hot) to 13.6 MHz (ff_cold) below the found code's.
     - blocks the tuning row and the bring-up
     - The loop tunes before the search, at codes that it finds itself, and corrects each bank code's
       running frequency to its receive frequency with a table from the AC and driven runs of the loaded
       core. The datasheet states the loop's error budget, and the row takes the next nearest code where
       the channel lies within that budget of the midpoint. The first build ran the tank at the fixed
       code 28 and missed (T1, T2 below).
     - Row tune at every corner (tune bench, CI run).
   * - W5
     - The extra bits of a pattern run for agree_offset would push the longest bench past its cap on
       the slower machine (already 30.3 CPU-minutes a corner), and the calibration work adds BER
       counts, a search with moved trips, the prescaler's runs and a second flow.
     - threatens the CPU caps
     - agree_offset comes from its own short transient a side at tt, run by the ook bench on its own
       parameters and search, and the pattern run is shorter: QCLK first rises 5 ns in, and the step is
       10 ps with the carrier pre-warped to the step. The CAL-mode loaded core and the threshold bench
       leave out the quench generator, which CAL mode holds still. In the CI run of 24279fc about 154 CPU-minutes in all,
       ook at 18.5 CPU-minutes at tt (README).
     - The CPU table in the README with the processor model (CI run).

Found while building the calibration
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - T1
     - The loop first ran the tank at the fixed code 28. Its large-signal pull was 49.8 MHz at bank
       code 0 at tt and 16 MHz at ss_hot, so one correction table spread 26.5 MHz over the corners,
       more than a bank step, and srx_cal on the model chose a wrong bank code for 44 of 101 channels
       at ss_hot (tune bench, commit b50b171, extracted core).
     - blocks the tune row
     - srx_tune finds, per bank code, the lowest DAC code at which FDIV toggles and counts two codes
       above it, where compression keeps the swing small. The correction then spreads 1.3 MHz over the
       corners, and the loop's budget is 3.7 MHz against bank steps of 19 to 23 MHz.
     - Row tune at every corner (tune bench, CI run), and the window fault that fails it.
   * - T2
     - The critical code moves by about 10 codes across the bank (6 to 16 at tt), not 2, so code 28
       does not start the tank at ss_hot bank codes 10 to 15, and one running-tank run cannot stand
       for every bank code (pull 49.8 MHz at bank code 0 against 10.6 MHz at 15 at tt).
     - blocks the tuning mode at ss_hot
     - Bank codes at which no code runs are passed over (at ss_hot they lie below the band). The tune
       bench runs the tank at three bank codes and interpolates the pull, within 1.2 MHz of a run at
       every bank code.
     - Row tune at ss_hot (CI run); the error budget in the datasheet.
   * - T3
     - The prescaler's first limiter, a self-biased inverter, had no gain at 2.8 GHz at ss, and a
       divider biased from a fraction of VDD drew three times more at ff_cold than at ss_hot, so no
       one tail divided the smallest tuning swing (0.109 V at ss_hot) at both.
     - blocks the tuning mode
     - A current-mode first divider straight from the taps, its clock pair mirrored from a diode on
       TUNE, then three TSPC dividers.
     - Rows presc_f_high, presc_f_low and presc_amplitude at every corner (presc bench, CI run).
   * - T4
     - With TUNE low, the taps and the gates' bias resistors took 21 to 24 uS from the receiving tank
       and 2 MHz of its band, which cost ss_hot about 2 dB of sensitivity and widened ff_cold's band.
     - threatens sens, bw and the gain budget
     - PMOS switches on the tank side, open while receiving, leave 0.5 to 1 uS and 0.7 MHz.
     - Every receive row at every corner (CI run); the tank's AC with and without the prescaler
       (``doc/failures.md``).
   * - T5
     - The prescaler adds 51 MOS that every pattern run evaluates at every step, even with TUNE low.
       The first cell raised the ook bench's CPU at tt by 24%.
     - threatens the CPU caps
     - None in the cell beyond keeping its count low. The CPU table records each bench's figure.
     - The CPU table in the README (CI run).
   * - T6
     - On the chip nothing kicks the tank, so each of the search's trials starts from the tank's noise,
       about 30 times smaller than the kick's 1.4 mV, and a code that the kick carries past the trip in
       1 us may stay under it.
     - threatens the found code on silicon
     - The model bench also runs the slicer's search with noise and no kick at both ends of the
       threshold and prints its code beside the kicked one. In the CI run of 6f54446 the two agreed at
       every corner.
     - Printed figures verdict_low_noise_code and verdict_high_noise_code (model bench, CI run).

Review of the fourth landing
----------------------------

A reading of the calibration's landing (the modes, the verdict, the tuning loop and its prescaler), with its
CI run repeated on another machine, named these cases.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - X1
     - On a fresh Debian machine python3 is the distribution's own, which refuses pip installs outside a
       virtual environment, so ``make`` and ``.ci/run`` stopped at their first Python step.
     - blocks the two set-up commands
     - Every Python step runs from a virtual environment under build/ (``make deps``), which the Makefile
       puts first on PATH, so signoff's post steps and command benches find it too. ``.ci/run`` installs
       python3-venv from Debian where python3 has no venv module.
     - ``make unit`` with Debian's python3 (3.13) first on PATH built the environment and passed 323 tests
       (hand run); ``.ci/run`` (CI run).
   * - X2
     - agree_offset held the model's selectivity to the transistors at tt alone, while ff_cold has the
       widest band and the one failing bw row.
     - a band edge that only the model would show
     - The ook bench runs the two offset transients at ff_cold too, 10 MHz either side, and the row holds
       at tt and ff_cold. A hand run at ff_cold gave 0.76 dB (97.0 mV on the transistors against 88.9 mV
       on the model at +10 MHz).
     - Row agree_offset at tt and ff_cold (CI run).
   * - X3
     - frontend.ook stopped with "DOUT never changes" when every one of a pattern was missed, so a
       rejected carrier read as a crash.
     - misleads whoever reads a failed run
     - A DOUT without edges gives no delay, the ook bench counts the missed ones as bit errors and prints
       a note that the delay is unmeasured (the dout_delay row then fails as unmeasured).
     - ``tests/test_modes.py``, a pattern with DOUT held low that must give three errors and no delay.
   * - X4
     - The README's CPU total was a sum of the benches' own reports.
     - the CPU record
     - The README gives the total that ``.ci/run`` prints for itself and every process it waited for,
       with the processor model, beside the per-bench table.
     - The CPU table in the README (CI run).
   * - X5
     - The buffer runs through the quench and the charge-balance dummies draw about 75 uA in it.
     - margin on the power row
     - None in the drawing step, as the review asked; the margins step rests the buffer and trims the
       dummies.
     - Row power and ``make power``.
   * - X6
     - bw at ff_cold was met once and stood in the pending list.
     - a met row turned into an open one
     - Not yet shown in CI. The found code's net conductance lies anywhere within one DAC step (about 73 uS at ff_cold)
       of the quiet boundary, and over the 100 ns window a step is worth about 2.5 nepers (22 dB) of gain,
       so a band taken at a fixed -55 dBm follows where critical falls within the step. At bank code 7 the
       found code sits at -2.2 uS, at critical, and gave 90 MHz (CI run of 6f54446); the recorded attempts
       on the stage and the DAC's timing (in ``signoff/pending``) gave 29.25 to 122 MHz. In the CI run of
       da1eb94 tt, ss_cold and ss_hot gave 22, 21 and 20 MHz, and ff_cold went unmeasured (the DAC currents
       at ff_cold, since mended). With the mend, a model bench run at ff_cold by hand (commit 6ad10e4) chose
       bank code 8 and gave 29.25 MHz, inside the row by one step of its bracket, so the row is off the
       pending list until CI confirms it; a push that shrinks where the gain is high belongs to the margins
       step.
     - Row bw at every corner (CI run).

Review of the plan for the drawn signal path
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - Y1
     - The slicer's threshold came from a 3:1 pair whose EDO device shared one drain between two fingers,
       drain area moved the threshold as much as the width ratio, and the unit fingers that the drawing
       needs were not in the schematic, while the threshold rows held by 3 mV (mean) and 0.9 mV (lowest
       sample) at ss_cold.
     - would fail the threshold rows once drawn
     - The schematic was rewritten in the drawn form first: six 2u x 0.5u EDO units and two EDR units, each
       with its own drain, between end dummies, with wire loads estimated from a draft of the drawing,
       including the coupling of xo, xr, outo and outr to each other and to tail; the tail went from 0.3u
       to 0.6u, which decides about 4 ns sooner at ss_hot. The threshold was centred on that schematic and
       then drawn. With the slicer extracted (buffer and detector still schematics) the mean at ss_cold is
       25.64 mV and the lowest sample 19.84 mV (threshold bench).
     - Rows threshold, threshold_mean, threshold_spread and decision_fall at every corner, everything
       drawn (CI run); the slicer's own row slicer_trip.
   * - Y2
     - The specification states S11 on schematic transistors, but once the LNA has a layout key every row
       runs it extracted, and signoff's LVS refuses the estimated wire loads in a drawn block's schematic.
     - a label that would turn false
     - s11 runs on the extracted LNA, and ``make views`` records the schematic S11 beside it. C2 sits
       between the two, so both meet -8 dB: -9.48 dB extracted and -9.29 dB on the schematic at their
       worst corners (hand runs of the s11 bench).
     - Row s11 at every corner (CI run); the views table (``make views``).
   * - Y3
     - A layout fault that drops or resizes a device fails LVS before its row runs.
     - the fault check could not work
     - Each drawn block's planted slip is one that LVS cannot see: OUTP routed about 130 um the long way
       (LNA), the route from xcp to OUTP round the block (buffer), g1 round the block (detector), and xo's
       column moved to the block's west end (slicer).
     - The four configurations' [[fault]] entries (CI run).

Found while drawing the signal path
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - S1
     - The drawn LNA's gate carries about 46 fF to VSS, not the 10 fF estimated, most of it the DC
       block's bottom plate over the substrate, and S11 at ss_cold was -7.2 dB with the old C2.
     - fails s11
     - C2 from 130 fF to 108 fF, between the drawn gate and the schematic (see Y2).
     - Row s11 (CI run) and the views table.
   * - S2
     - ``layout/merge_extracted.py`` dropped Magic's pre_layout=0, so the merged core and LNA carried the
       model's own overlap and fringe on top of the extraction's. Merged, the LNA gave S11 of -10.95 dB at
       tt against -18.33 dB unmerged.
     - every row on the merged core was a little pessimistic on capacitance
     - The merge keeps every parameter beyond the shared ones, and a test checks pre_layout. The tank then
       sat 2% higher and bank_low at ff_cold read 2.3621 GHz, so the fixed MIM went from 16 to 17.2 um.
     - ``tests/test_merge_extracted.py``; rows bank_low, bank_high and bank_step (CI run).
   * - S3
     - The drawn buffer's gain to RFO fell from 1.39 (old schematic) to 1.09 at tt and 0.83 at ss_hot, and
       the tank amplitude that the threshold takes at ss_hot rose from 115.6 to 190 mV.
     - costs sensitivity at ss_hot
     - Two-finger units on shared drains, shorter d1 and RFO trunks, dummies' gates tied locally, gp and
       gn apart, pair fingers 2.5u and mirror fingers 1.5u: 1.475 at tt and 1.173 at ss_hot, above the old
       schematic at every corner, at the same 150 uA.
     - dsc_balance bench; threshold_tank (CI run).
   * - S4
     - The threshold bench's transfer stopped at 150 mV of tank, so a nominal threshold above it ended the
       nominal run before it measured decision_fall.
     - a binding project row unmeasured
     - The transfer runs to 300 mV.
     - ``tests/test_threshold.py``; decision_fall at every corner (CI run).
   * - S5
     - With the LNA, buffer and detector drawn, the model gave -60.4 dBm of sensitivity at ss_hot and
       -57.9 dBm with the threshold 3 sigma high, against -64.7 and -62.8 dBm with the same blocks as
       schematics. The detector's transfer fell by a fifth: the follower's gates and the coupling between
       g1 and g2 divided the tone behind the 8 um coupling MIM.
     - fails sens_threshold_high at ss_hot
     - 2u follower and replica fingers instead of 5u, a 12 um coupling MIM and twin, g2 apart from g1. The
       threshold takes 104 mV of tank at ss_hot instead of 134 mV, and a model bench run there gave -65.6
       and -63.8 dBm (hand runs). The detector's offset sigma rises from about 2.1 to 3 mV.
     - Rows sens, sens_threshold_high and the verdict rows at every corner; threshold rows (CI run).
   * - S6
     - The LNA's cascode gates hang on LEN's 36.5 um MIM, which broke the kit's antenna ratio on
       TopMetal1 and TopMetal2 (16 items).
     - fails the antenna stand-in
     - The drain of an off NMOS (2u x 0.5u, gate and source on VSS) on LEN beside the cascode, in the
       schematic and the layout alike. The kit's dantenna was tried first, and its model stopped every
       transient of the front end with a time step too small.
     - ``make antenna`` (CI run).
   * - S7
     - The drawn blocks add their units and dummies to every transient of the whole front end (about
       211 MOS became 255), and the unit-form slicer alone made a cut of the ook pattern 19% slower.
     - the CPU caps
     - Not met on this machine. The CI run of da1eb94 on an Intel Xeon at 2.0 GHz took 237.5 CPU-minutes
       in the command benches that finished, about 320 with the rest, and ook 73 CPU-minutes over three
       corners; tune_osc took 85 CPU-seconds there against 16 on the 2.6 GHz Xeon of the CI run of 6f54446.
       The drawn blocks' units stay separate, because each finger must draw its own mismatch. Listed in
       ``signoff/pending`` with these figures.
     - The CPU table in the README (CI run).
   * - S8
     - The unit-form slicer's threshold is set by its wiring (the capacitance of xo, xr, outo and outr and
       their coupling to each other and to tail). Its schematic, which carries no wire load once drawn,
       trips at 8 to 15 mV nominal against 24 to 36 mV extracted, and at ss_cold one of 30 samples trips
       at rest (threshold bench, ``--schematic``, commit b220459).
     - the schematic view misses the threshold rows
     - None in the schematic: the threshold was centred on the unit-form schematic with estimated wire
       loads and their couplings, then drawn, and the rows hold on the drawn block at every corner with
       the cap corners. The views table records the schematic figures.
     - Threshold rows at every corner (CI run); the views table.
   * - S9
     - With the tank parked just below critical and the LNA on, the input turns active: +15.6 dB at tt on
       the schematic.
     - fails s11_park
     - None found. Three LNA attempts missed; the row is listed unmet.
     - Row s11_park, both views.
