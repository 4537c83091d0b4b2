Design review
=============

The plan of SRX was reviewed before any circuit was drawn. Each finding below is a concrete case that
breaks the plan, with the fix that was taken and the run that shows it. Cases A1 to A4 came from a
second reading of the plan and the specification. Cases P1 and P2 were found while the blocks were
wired together, R1 to R5 in a reading of the first whole circuit's netlists, waveforms and sign-off
run, and G3 to G5 in a review of the plan for the drawn core. A case whose covering part does not
exist yet names that part, and the part stands in ``signoff/pending`` until it lands.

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
     - The quiet bench at every corner (transistor kicks). The search-bench case with an amplitude
       between the slicer's trip and 100 mV comes with the search logic.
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
     - The DAC is on only in the late part of the high phase, opened by the ramp crossing an inverter
       threshold, with a step of about 30 uA.
     - The model bench prints a one at -60 dBm at the bottom and a zero's noise at the top of the
       found interval at every corner. It comes with the model.
   * - F4
     - A 5% model error near 100 mV flips the quiet verdict at about one corner in two.
     - blocks quiet_found, loud_next
     - The model's large-signal conductance comes from driven transients of the loaded core, and its
       settled amplitude near 100 mV must agree within 1%.
     - The quiet bench prints the transistor amplitudes at the found and next codes now, and the
       model's beside them once the model lands.
   * - F5
     - The plan put 1.4 mV on the tank from the kick. A 1 ns pulse spans 2.4 carrier cycles, so the
       tank gets about 0.18 mV.
     - degrades the model's agreement
     - Figure corrected. The model will inject the kick's projection at the tank frequency.
     - The quiet bench prints ``kick_amp_mv``, the tank amplitude 5 to 25 ns after the kick. The model
       test against it comes with the model.
   * - F6
     - A trial had no kick and no quench, so a noiseless model found every code quiet and returned
       31, and code 0 was never tried.
     - blocks quiet_found, loud_next
     - Every trial kicks the tank from rest at its code. The search stops with an error on code 0
       loud and on code 31 quiet, and the bench then fails.
     - ``tests/test_search.py`` (both end cases, both directions). The search-bench cases of the
       SystemVerilog search come with the logic.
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
     - ook runs trapezoidal at 5 ps, kicks at 20 ps, and the interim search starts from an AC
       estimate of the critical code, so it needs two or three kicked runs.
     - Each command bench prints ``cpu_s``. The README records every bench's CPU time and the CI wall
       time (23 minutes on eight cores in the CI run of 0cd118e, 137 CPU-minutes in all).
   * - F11
     - Meeting the -65 dBm stretch leaves 10 dB of excess at -55 dBm, which widens the band with a
       BER below 1e-3 past 15 MHz.
     - minor (stretch rows)
     - Recorded. The bandwidth stretch needs about 10 dB of rejection at +-7.5 MHz.
     - The model bench will print both stretch figures.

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
     - Open. A supply-free threshold (an IREF times rppd reference, or a diode voltage) trades the
       supply's 10% for the resistor's or the threshold's spread, so the choice needs the model's
       gain budget at the crossings. With the quench hold-off of R1 the window runs from 53 to 80 ns
       over the crossings (``doc/crossings.rst``). Listed in ``signoff/pending``.
     - ``benches/blocks/quench.sp`` at the crossings. The model bench's two gain-budget cases at
       ss/1.32 V and ff/1.08 V come with the model.
   * - A2
     - The slicer threshold is untrimmed and only the dnl row runs mismatch. With 20 fixed seeds the
       detector and its replica show 4.4 mV of offset (1 sigma, schematic, tt), and the slicer about
       2.9 mV, so about 5.2 mV together. The threshold is 22 to 37 mV over the corners, so a 3-sigma
       part trips anywhere from about 6 to 52 mV.
     - threatens sens
     - Measured. The threshold bench draws 30 fixed seeds of bias, detector, replica and slicer at
       every corner: sigma 6.1 to 6.9 mV, mean 23.7 mV (ss_cold) to 35.8 mV (ss_hot). At ss_cold the
       lowest sample (5.39 mV) misses the project's 10.1 mV row and sigma/mean is 0.272 against 0.25,
       both listed in ``signoff/pending``. The model will move the threshold by plus and minus
       3 sigma in sens and both gain-budget cases.
     - Rows threshold, threshold_spread, threshold_mean and the stretch rows of the threshold bench
       (``signoff sim signoff/srx.toml threshold --samples 30``, schematic). The model bench comes
       with the model.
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
     - ``benches/blocks/quench.sp``, and every run of srx_top.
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
