Design review
=============

The plan of SRX was reviewed before any circuit was drawn. Each finding below is a concrete case that
breaks the plan, with the fix that was taken and the run that shows it. Cases A1 to A4 came from a
second reading of the plan and the specification. Case P1 was found while the blocks were wired
together. A case whose covering part does not exist yet names that part, and the part stands in
``signoff/pending`` until it lands.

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
       time (56 minutes on eight cores, over the 30-minute aim, listed in ``signoff/pending``).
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
       gain budget at the crossings. Listed in ``signoff/pending``.
     - ``benches/blocks/quench.sp`` at the crossings. The model bench's two gain-budget cases at
       ss/1.32 V and ff/1.08 V come with the model.
   * - A2
     - The slicer threshold is untrimmed and only the dnl row runs mismatch. With 20 fixed seeds the
       detector and its replica show 4.4 mV of offset (1 sigma, schematic, tt), and the slicer about
       2.9 mV, so about 5.2 mV together. The threshold is 22 to 37 mV over the corners, so a 3-sigma
       part trips anywhere from about 6 to 52 mV.
     - threatens sens
     - Not built yet. The model will take the combined offset from a mismatch run of detector,
       replica and slicer, and sens and both gain-budget cases must pass with the threshold moved by
       plus and minus 3 sigma.
     - The mismatch runs named here, by hand. The model bench comes with the model.
   * - A3
     - A capacitance-only extraction cannot change the result of a DC sweep, so the extracted dnl row
       would repeat the schematic whatever the source rail's resistance does to the units. Three ohm
       of rail to the 16-unit bit costs about 0.64 LSB at the 15 to 16 step.
     - blocks dnl on the extracted core
     - Not built yet. The extracted DAC netlist must carry the wiring resistance of the source rails
       and their branches to every unit, and dnl must run on it.
     - The dnl row on the extracted core, with the layout.
   * - A4
     - The specification holds DNL under mismatch at the worst corner, but the dnl row draws its 30
       samples at tt only. At -40 C the unit's overdrive falls, so the same threshold mismatch costs
       more there.
     - could hide a dnl miss
     - Fixed. The project's own row ``dnl_corners`` draws the same 30 fixed seeds at ss_cold, ss_hot
       and ff_cold. Each sample sweeps all 32 codes in one ngspice run, about 5 s of CPU.
     - Rows dnl and dnl_corners. By ``signoff sim`` the worst is 0.163 LSB at tt and 0.192 LSB at
       ss_cold (schematic).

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
     - None needed so far. The search keeps moving up until a code is loud, so the rows hold as
       defined. In the pattern run the DAC is on for only the last 50 ns of the high phase, and the
       zeros at ss_cold stay at 0.03 mV on the detector.
     - The quiet and ook benches at every corner (CI run: 0 bit errors at all four corners).
