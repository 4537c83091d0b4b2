# Design failures

Each entry is a failure met while the circuit was built, tuned or drawn, with its cause and the fix.

## Detector output at the floor at ss_cold

The detector follower first took its gate straight from the buffer output. At ss_cold the buffer sits at 0.44 V and the short follower needs about 0.42 V of VGS at 4 uA, so EDO fell to 23 mV and crushed the 4 uA sink. We now couple the RF onto a gate biased at 0.75 VDD through 20 kohm, and the replica takes the same bias through a low-pass. EDO sits at 0.32 to 0.59 V over the corners (buffer and detector bench, schematic).

## Buffer tail in triode at ss_cold

With the input gates at 0.6 VDD the buffer's common source sat near 0.1 V at ss_cold, and the tail carried 128 uA instead of 150 uA. The gate bias is now 0.7 VDD.

## Kick amplitude read as 1 mV

The first quiet runs gave 1.0 mV on the tank 5 to 25 ns after the kick, where 0.18 mV is expected. The LNA's 450 uA flows through one coil half only, which puts about 0.9 mV of DC across the tank, and the measure took the largest absolute value. Tank amplitudes are now half the peak-to-peak value in their window.

## S11 data read with the wrong columns

The first s11 run failed in its own post step because the deck wrote one frequency column and the reader expected one before every vector. The reader now expects the single-scale layout that every deck sets, and refuses any other column count.

## Slicer threshold moved with drain area

A single 7.5 um finger on the EDO input gave a threshold of only 22 mV at tt. The drain junction of the wider device loads its side of the latch, so the threshold depends on drain area as much as on the width ratio. The EDO device is now two fingers of 3 um against 2 um on EDR, which gives 22 to 37 mV over the corners.

## LNA current followed its drain voltage

At 0.13 um the LNA input device's current tracked VDS and length mismatch too closely against its two-finger bias diode. The input device and the diode are now 0.2 um long.

## Bias sink off by 8 to 15%

The 2 uA sink that feeds the VBA diode read 8% high at tt and 15% at ff_cold with 2 um length, because its drain sits at VDD less the PMOS diode. The reference and the sink are now 8 um long.

## Soft quiet boundary from a pair in moderate inversion

With the 48u x 0.3u pair the critical current was 0.63 mA at tt and the pair ran near moderate inversion, so its large-signal conductance fell off quickly with amplitude. Settled kicked runs of the core (schematic) gave about 12.8 mV per square root of uS of excess conductance at tt and 10.2 at ss_cold, so a code 36 uS past critical settled at 61 mV and stayed quiet although its small-signal growth would have carried it past 100 mV within 1 us. TAIL moved by only 2 to 6 mV at 2f in those runs, and the DAC current of a settled run equalled its operating point within 0.1%, so the tail did not lose current and the compression was the pair's own. The pair is now 12u x 0.13u, which gives about 0.25 V of overdrive at critical and 19 to 30 mV per square root of uS, and the pedestal (ten units) and the VBD line (7.5 uA) were raised to keep the critical current inside the DAC range.

## A narrower pair runs out of tail headroom at ss_hot

A 9u x 0.13u pair with 12u x 1u DAC units put the critical current at ss_hot at 2.26 mA, where TAIL fell to 0.18 V, the DAC units left saturation and the conductance step shrank to 12 uS. ss_hot has the highest critical current, so it sets how far the overdrive can go. The 12u pair keeps TAIL near 0.30 V there and at ss_cold.

## DAC units shorted VBD in the first drawn array

In the first LVS run VBD was shorted to VSS. Inner dummy slots of the DAC array tied their gates to their sources with Metal1 at the height of the gate bars, where a Metal1 VBD line crossed the row. VBD now runs on Metal2 over the gate bars with a via on each live unit only, and the dummy gates stay on Metal1.

## Metal2 area and Metal1 spacing in the first drawn core

Short Metal2 gate and source stubs of the single-finger switches failed the 0.144 um2 minimum area, so every Metal2 line is now at least 0.6 um long. A dummy's gate tie overlapped its drain stripe's top end and failed Metal1 spacing, so the tie runs up the source stripe and turns over only above the stripe ends.

## dnl_core slow at ss_cold

The DC bench of the drawn core took about 150 s of CPU a sample at ss_cold, ten times tt. At bank code 0 the bank nodes float at DC (switches and pull-downs are off) and the rc extraction splits them into resistor chains, so plain Newton failed at every point and fell back to gmin and source stepping. The bench now holds bank code 15, where the pull-downs hold every bank node and the DAC current is the same, and starts every point with gmin stepping. A sample takes about 10 s.

## Narrow pair shorted the output trunks to VSS

With the 12u pair (4 fingers of 3u) the layout script still placed the OUTP and OUTN trunks 1 um outside the pair, which put OUTP's Metal3 trunk on the VSS trunk, and the dummies' gate line no longer reached the VSS trunks. The trunks now sit at the largest of the pair edge plus 1 um, the VSS trunk plus 1.2 um and the fixed MIM's half side plus 3 um (the last keeps TopMetal1 1.64 um from the MIM's top plate), and the dummy gate line always reaches both VSS trunks.

## Band moved down after extraction

Once the front end simulated the extracted core, the band moved down by about 3.5% (f_high 2.460 GHz at ss_cold against the 2.485 GHz limit). The drawn OUTP and OUTN trunks and the unit wiring add more capacitance than the 25 fF a side that the schematic estimated. The fixed MIM went from 17.4 um to 16 um square, which gives f_high 2.532 GHz at ss_cold and f_low 2.321 GHz at ff_cold (`signoff sim signoff/srx.toml bank`, extracted core).

## S11 taken about an operating point past critical

With the larger DAC unit, code 16 lies five to nine codes above critical at the fast corners, and the s11 bench still held the DAC there. The tank's conductance is then negative, so AC linearised an operating point that the circuit never rests at, and the reverse path of the LNA pulled the match to -7.94 dB at ff with bcs passives, 1.08 V and 125 C (extracted core, crossing run). The bench now holds the DAC at code 0 with the pedestal on, below critical at every corner, which gives -11.6 dB at that crossing and -15.7 to -16.4 dB at the four corners.

## Threshold decks read stale values

The first decision-threshold decks measured `find v(edo)-v(edr)`, which ngspice's meas refuses, and assigned `let const.x = ...` to vectors that did not exist yet in the const plot, which ngspice drops with only a warning, so every bisection step read the values of the step before. The difference now goes into a vector first, and every vector that a loop carries is created in the const plot before the first analysis.

## RF decision bench too slow for a corner sweep

The first RF decision bench started in the quench and waited 100 ns for the ramp to open the DAC window at a 10 ps step, which took more than 10 minutes of CPU a corner for 20 runs. QCLK now starts high, so the operating point already has the ramp charged and the window open, and the strobe comes after 60 ns of tone. The threshold bench takes the same start and strobes at 5 ns.

## The falling detector cost less than feared

The review expected a one to be judged up to about 20 mV below its strobe level, from 2 mV/ns over the 9 to 11 ns that the slicer takes at ss. The RF decision bench gave 1.9 to 3.2 mV, because a one at threshold is only about 30 mV above rest, where the follower is not cut off and EDO falls at a fraction of the sink's current, and because the input pair sets the decision in the first few ns. The quench hold-off in srx_phase removes even that (0.04 mV at ss_cold).

## Detector offset at ss_cold

With 10u x 0.13u followers the lowest of the 30 threshold samples at ss_cold was 5.39 mV against the project's 10.1 mV, and sigma over mean was 0.272 against 0.25 (CI run of 0cd118e). Two attempts did not find the cause: wider and longer followers on three seeds only, which looked no better, and longer sinks, which did not move it. Across all 30 seeds the detector's offset was 5.0 mV of sigma, which is just the threshold mismatch of two 1.3 um2 followers (3.9 mV um over the square root of the area, times the square root of 2), so the three-seed trial had been too small to show the gain. The followers are now 20u x 0.26u in four fingers. The offset sigma fell to 2.5 to 2.6 mV and the threshold's to 4.2 to 4.3 mV at every corner, and the lowest sample at ss_cold is 10.98 mV, with sigma over mean 0.186 (`signoff sim signoff/srx.toml threshold --corner X --samples 30`, schematic). The tank amplitude at the nominal threshold rose by about 2 dB (57.0 mV at ss_cold, 115.6 mV at ss_hot). A coupling capacitor twice the size won back only 0.4 dB, so it stayed.

## Driven tank conductance off by the time step

The first compression runs drove OUTP and OUTN at the AC resonance with 10 ps trapezoidal steps, and the small-signal conductance came out 6.3 uS more negative than the AC (-55.2 against -48.9 uS at tt, code 12), an error that fell as the square of the step. The trapezoidal rule is the bilinear map, so the circuit sees a drive at f0 at (2/h) tan(pi f0 h), above f0, where the coil's series loss gives less parallel loss. The drive now runs at the pre-warped frequency atan(pi f0 h)/(pi h), and the driven small-signal conductance matches the AC within 0.1 uS at every corner. A free-running kicked tank needs no such care, because the map keeps its critical point.

## DC in the describing function

The LNA's current in one coil half puts about 0.9 mV of DC across the tank, and the floating drive source then carries about 0.24 mA of DC. The mean of v times i over whole cycles picked up that product and gave -3600 uS at 5 mV. The DC is now taken out of both before the product.

## Settled amplitude 2.5% low at ss_hot

The first compression tables gave 179.1 mV at ss_hot, code 24, against 183.7 mV from the transistors (tt and ss_cold were within 0.6%). Three causes cost 1 to 2% each. G(A) is convex and was interpolated over 50 mV steps. The free tank runs about 1 MHz above f0 at that swing, where the coil loses less, while the drive held f0. And the bias drifts under the swing over about 50 ns, which the 7.5 ns steps did not see. The amplitudes are now 20 mV apart from 100 to 200 mV, each amplitude's conductance is moved to its own resonance along the AC's dG/df, and a 40 ns dwell at 200 mV gives the drift's size and time constant, whose settled value goes into every step. The settled amplitude of the first loud code now agrees within 0.25% at all four corners.

## Resonance from the impedance peak

A code just past critical has a Q near 550, so its |Z| peak (4.4 MHz wide) is narrower than the 5 MHz step of the AC sweep, and the parabola through three points missed it by up to 0.9 MHz. The driven run showed it as -15 uS of small-signal susceptance at the drive. The model's resonance is now where the susceptance crosses zero, and g_net and c_tank are taken there.

## Latch sensitivities lost in the bisection

Moving each latch device's threshold by one sigma moved the slicer's trip by less than one bisection step (0.43 mV), so every device read plus or minus 0.43 mV. The devices are now moved by 50 mV and the trip's shift is scaled back to one sigma.

## A kicked tank that never stopped growing

With the compression table held at its last amplitude (0.3 V), G stayed negative at every amplitude for the codes well above critical (at tt from code 15 up, -695 uS at code 31). A trial at code 16 grew by about e^90 in 1 us, and one quench (about e^-77) did not clear it, so every later trial of the search read loud. The search bench caught it, because it compares each trial's verdict with a reference sweep of every code. Past the table the pair's share of G now falls as 1/A towards g_off, as a fully switching pair does, and tt code 31 settles near 0.5 V.

## The quenched tank charged from the carrier

With the tail off the tank's capacitance (c_off, 0.86 pF at tt) is far below its running value (1.41 pF), so it rings near 3.1 GHz through the quench. The first model kept the tank at the code's f0 and charged it from the carrier all through the quench. The model now detunes the tail-off tank by f0 (sqrt(c_tank / c_off) - 1), which matches the 3.114 GHz that the AC of the off tank gives.

## Model step and speed

The first harness spent 300 to 500 ns of CPU on each model step, about half of it in Verilator's timing scheduler. The model now integrates each step exactly (the linear part as an exponential, the detector's lag for a target that moves linearly over the step) and the harness steps at 1 ns, where the one's separation moves by 0.1 to 0.3% and kicked amplitudes by 1e-5 against 0.25 ns. At 2 ns the separation moved by 1 to 1.8%, too much. A comment line that began with the word Verilator was read as a pragma and stopped the build, and `int'(x + 0.5)` rounded once more than meant, because a cast from real already rounds.

## The DAC's push came from a glitch on VBD

The model's quench parameters showed that the tail current in the DAC window was not the CAL-mode DAC current plus the ramp's. When the DAC switches close, the unit sources leave triode and their gate charge lifts VBD by about 32 mV (1 pF of decoupling), so at tt the DAC gave about 5 LSB more than its CAL current at the window's opening, decaying to about 1 LSB at the hold, while the ramp transconductor added only 7 to 49 uA. The push through critical was an accident of the bias line, and it set the gain at every corner. The model takes the whole measured tail waveform (ramp_i holds everything beyond the CAL current), and the lift is now sized on purpose (next entries).

## Ramp transconductor against the corners

The ramp-driven NMOS gave 85 uA at the strobe at ff_cold and 19 uA at ss_hot, because the ramp tops out at VDD and the device is fastest there. ff_cold is the corner whose zeros at the top of the found interval fail first, and ss_hot the one whose ones at the bottom fail first, so the push must be larger at ss_hot, not smaller. Model runs with a hand-made ramp table showed that no push of a fixed size in uA meets both corners (ss_hot needs 1.2 to 1.5 times what ff_cold tolerates, for any opening from 20 to 48 ns), while a push of about 10% of the DAC current meets all four. VBD's decoupling is now 2 pF, so the units' gate charge lifts VBD by a fraction of their overdrive at the opening, and the lift decays through the diode, fastest at ff_cold. With the full transconductor on top, the zeros at the top of the interval at ff_cold read as ones at 0.91, at half its W/L 0.58, at a quarter 0.098 and at an eighth 0.0185 (model bench). The transconductor stays at an eighth, because it is the specification's switched transconductance stage, and the ff_cold row stays open.

The quench as built no longer uses a ramp-driven NMOS. The sawtooth is a mirror whose input diode, matched in current density to the VBD diode, is released from reset at the QCLK rising edge, so RAMP settles at VBD's voltage. The stage's fingers are a tenth of each DAC bit and are enabled from D[4:0], so at the strobe it gives a fixed share of the enabled units: 0.086 to 0.090 of I_DAC(D) at the four corners (quench experiment on the extracted core, cells of 1aaa9e6).

## Large VBD decoupling alone

15 pF and 40 pF on VBD brought the lift down to 0.5 to 1 LSB and left the window short of gain at every corner (the one at the bottom of the interval at ss_hot far below the threshold with the window opening 48 ns in).

## Late window

With the window opening 48 ns into the high half, the one at the bottom of the interval at ss_hot grew too late for the detector, whose rise takes 16 ns there: the tank reached 171 mV at the strobe while EDO had reached only 28 of the 35 mV threshold. The ramp capacitor went from 17 um to 11 um square, which opens the window about 24 ns in.

## Crossing windows fixed in ns

The model bench first moved the DAC window to the 53 ns and 80 ns that the quench bench gave at the two crossings of supply and passives. Once the ramp was made faster, the corner's own window was about 90 ns, so the 53 ns case no longer stood for any crossing. The window now opens at the corner's own opening time scaled as the ramp scales, by 1.32/1.08 for the supply (at ss_cold) and by 0.9/1.1 for the MIM (at ss_hot). For the old ramp that gives 55 and 83 ns, against the crossing runs' 53 and 80 ns, and for the new one 85 and 102 ns, against 82 and 100 ns.

## Detector followers against the hot corner

The larger detector followers that met the threshold rows cost about 2 dB of tank amplitude at the threshold. With the old quench, sensitivity at ss_hot fell from -62.6 to -60.25 dBm (model), and a one at -60 dBm at the bottom of the found interval ended 5.6 mV under the threshold there. The detector's conversion is weakest at 125 C, where the threshold stands for about 116 mV of tank. The new quench (entries above) gives ss_hot its margin back.

## VBD lift when the DAC opens at the QCLK edge

With the DAC opening at the QCLK rising edge and no push wanted from the bias line, the lift of VBD had to go. As the DAC's units leave triode their gate charge lifts VBD by 28 mV at tt, about 2.6 LSB at the opening, and the lift decays with about 35 ns. Large decoupling alone had left 0.5 to 1 LSB (entry above). We now give each DAC unit a dummy of about the same gate area on VBD. The dummies' drains are driven high in the quench through static switches enabled from D[4:0] and pulled low when the DAC opens, so their gates take back the charge that the units release. Part of the units' charge comes through their overlap from the drain, whose swing follows TAIL (0.29 V at ss_hot, 0.62 V at ff_cold), so the dummies' width sets how the match moves over the corners. The trials, all from the quench experiment on the extracted core (the DAC's own current against its CAL current, from 3 ns after opening to the strobe), were:

| dummy | tt | ss_hot | ff_cold | drawn in the quench at tt |
|---|---|---|---|---|
| 1.5u x 4u | +7 uA | | +18 uA | 85 uA |
| 1u x 6.5u | 0 | -16 uA | +12 uA | 40 uA |
| 1.5u x 4.5u | -4 uA | -15 uA | +8 uA | |
| 2u x 3.5u | -6 uA | +16 uA | +4 uA | |
| 1.75u x 3.9u | -5 uA | -2 uA | +6 uA | about 75 uA |

The dummies are 1.75u x 3.9u. The model bench gives lift_lsb of -0.15 to +0.12 LSB at the four corners.

## An equal share of push left ss_hot short

With the stage's fingers a fixed tenth of the DAC in 1u-long units, the share at the strobe was 0.086 to 0.090 of I_DAC(D) everywhere, and the model gave a one at -60 dBm at the bottom of the found interval 6.5 mV under the threshold at ss_hot and 69 mV over it at ff_cold (model bench). ss_hot has the weakest LNA and detector, and ff_cold tolerates no more push, because its zeros at the top of the interval start to read as ones. We now make the fingers 0.35u long. Short fingers lose more to velocity saturation where mobility is high, so at the strobe the stage gives 13% of I_DAC(D) at ss_hot, 12% at tt and 9 to 10% at the cold corners, which stays within the sawtooth row's 1.5 times. A faster sawtooth (a 16u MIM) gave ss_hot 5 dB of margin but took tt's band to 31.75 MHz and the spread of the share to 1.55 times, and 0.5u fingers with an 18u MIM made ff_cold's zeros read as ones at a BER of 0.0185 (model bench).

## DAC opening behind the LNA's return

The first rest of the LNA ran through the whole quench, and the DAC opened about 8 ns after QCLK rose so that the LNA's return would ring down in the passive tank first. Logic delay and the rppd delay made that 7 to 15 ns over the corners, and the slow corners lost the most of their high half: sensitivity at ss_hot fell to -56.25 dBm (model bench). The DAC opens with RUN again, and the LNA returns from its rest about 60 ns after QCLK falls (43 to 91 ns over the corners), at least 9 ns before the DAC opens.

## LNA off in CAL mode

In the first LNA rest, LEN followed RUN alone, so in CAL mode the LNA switched with QCLK and stepped its current into every kicked trial, and the tank's AC in CAL mode was taken with the LNA off. LEN is now RUN or CAL.

## Floating cascode gate

Driven only by a gate's output, the LNA's cascode gate followed OUTP through its Cgd, which moved the tank's conductance at ss_hot code 24 from -44 uS (LEN tied to VDD) to +4.9 uS and its resonance by 6 MHz. The model, whose tables come from the whole front end, then called code 24 quiet, while the kicked loaded core, with LEN at VDD, grew to 194 mV (quiet bench at ss_hot). 2 pF on LEN in srx_lna now hold the gate at AC ground (-41.9 uS in both decks), two inverters in srx_phase drive it, and the loaded core, the bank and the S11 benches take LEN through 1 kohm like the other pins.

## Threshold sample stopped at RFO

One ss_cold sample of the threshold bench stopped with a time step too small at RFO, which the bench holds with a resistor and the detector's coupling capacitor alone. RFO now carries its wire load from srx_top, 4 fF, like IREF.

## Bandwidth at ff_cold

While the LNA's cascode gate floated at RF (entry above), the model gave ff_cold a band of 92 to 122 MHz at -55 dBm over every size of stage that kept ss_hot's rows, against the project's 30 MHz, while tt, ss_cold and ss_hot stayed at 16 to 29 MHz (model bench). ff_cold had about 20 dB more sensitivity than ss_hot, so its band stayed wide at -55 dBm. With the gate at AC ground the LNA's gain and the tank's tables changed at every corner, and ff_cold's band is 29.75 MHz, inside the limit with little room (model bench, commit 22df635).

## Power margin with the first LNA rest

The first rest of the LNA ended about 54 ns after QCLK fell, and the pattern at tt drew 1.707 mW, inside the 1.8 mW of the specification but with less than the 0.1 mW of margin we keep (ook bench at tt, 8 ps). The rest now ends about 60 ns after the fall and the hold-off node's MIM is 3.3u square, which gives 1.642 mW (ook bench at tt, commit 22df635).

## Offset comparison near the first null

The first offset runs put the carrier 15 MHz either side of the found code's resonance at tt. The transistors read 3.0 mV of one/zero separation at +15 MHz where the model read 12.8 mV (12.6 dB apart, the model with the frame that follows the tail current), and on the older quench 19 to 29 mV against 118 mV. At 15 MHz the response lies near its first null, about one over the time that the tank integrates, where the beat's phase at the crossing of critical sets the figure, so a few MHz of frame error or a ns of timing swings it by 10 dB. The row now compares at 10 MHz, on the main lobe, where a one at -55 dBm still gives 63 to 67 mV against 116 mV on the channel: 0.11 dB apart at +10 MHz and 0.49 dB at -10 MHz (offset runs at tt, commit 22df635). The band's edge at tt lies near 14 MHz (BER bandwidth 28.75 MHz, model), a little outside. A hand run of the offset transients there gave 0.95 dB at +14 MHz and 2.42 dB at -14 MHz (commit 57b2f01, extracted core), and no row holds the model to the transistors further out.

## Faults' layout builds raced

In the first CI run of the new quench, the build of one layout fault failed: the kit's PCell library writes and deletes a file of a fixed name in the temporary folder, and the two layout faults of srx_core.toml build at once. `make layout` now gives each run a temporary folder of its own.

## Kicked core with an ideal LEN

The first CI run of the new quench missed model_next at ff_cold (1.256% against 1%). The loaded core, which the quiet bench kicks, took LEN through 1 kohm from an ideal source, while in the whole front end LEN comes from srx_phase's last inverter. Even with LEN's 2 pF, the driver's output resistance moves the tank's conductance: at ff_cold code 8 the loaded core gave -42.13 uS against -43.07 uS for the whole front end (AC, extracted core), with 150 ohm -43.14 uS, and the driver's resistance changes over the corners. The loaded core now takes LEN from a copy of that inverter, which gives -43.31 uS at ff_cold, -53.08 at tt and -42.14 at ss_hot against the whole front end's -43.07, -52.93 and -41.90 (the rest is the quench generator, which the loaded core leaves out), and model_next is 0.14 to 0.40% at the four corners (quiet bench by corner, commit 6de4cbf).

## One running-tank run could not stand for every bank code

The tuning bench first took the large-signal pull (running frequency at code 28 less its AC resonance) from one transient at one bank code and applied it to all sixteen. At tt the pull is 49.8 MHz at bank code 0 and 10.6 MHz at bank code 15 (loaded core, extracted), because the swing and the share of fixed capacitance both change along the bank, so one value missed the ends by more than a bank step. The bench now runs the tank at three bank codes (both ends of those that run and one between them) and interpolates the pull in the AC resonance by a quadratic, which holds within 0.8 MHz of a run at every bank code at tt (`python3 benches/tune.py tt --all-banks`, commit 95cec84).

## Code 28 does not run the tank at the low bank frequencies at ss_hot

At ss_hot the net conductance at code 28 is still positive at bank codes 10 to 15 (+34 to +242 uS by the AC of the loaded core, extracted), so the tank does not run there in tuning mode, and bank code 9 sits only 9.9 uS past critical. srx_tune first flagged any bank code without a count. A bank code whose tank does not run now gives no count and is passed over, and no_fdiv is raised only when no bank code gave a count. The receive frequencies of bank codes 10 and up lie below 2.354 GHz at ss_hot, so none of them is the nearest code for a channel of the band.

## Tuning at code 28 missed at ss_hot

srx_tune first counted the running tank at DAC code 28 and carried it to the receive frequency by one fixed table. The large swing there pulls the tank by 49.8 MHz at bank code 0 at tt but 16 MHz at ss_hot, so the table's error spread by 26.5 MHz over the corners, more than a bank step, and srx_cal on the model picked the wrong bank code for 44 of 101 channels at ss_hot (tune bench, commit b50b171, extracted core). Code 28 also left bank codes 10 to 15 without a running tank at ss_hot, because the critical code moves by about 10 codes across the bank. srx_tune now searches each bank code for the lowest code that runs and counts two codes above it, where compression holds the swing to 0.18 to 0.30 V. The pull is then 0.8 to 7.4 MHz and the table's spread 1.9 MHz (tune bench runs with `--all-banks` at commit 8ed6a40).

## Running tank near critical too slow to settle

The first runs near critical started the tank with a 0.3 mA step across it, as small as the swing there. At ss_hot bank code 9, 56 uS past critical, the tank then grew for the whole 180 ns run and its frequency crept by 0.4 to 0.5 MHz a window, which no one-pole settling fits, so the bench stopped (`python3 benches/tune.py ss_hot --all-banks`). A 1.5 mA step starts it at about the final swing, and the same bank code settles at 0.229 V.

## The model's FDIV start did not build in the model harness

The first model of FDIV's start kept the time of the last stop in a block that Verilator reads as a latch. The tune bench builds with warnings allowed and ran, but the model harness of the model, quiet and ook benches builds with warnings as errors and stopped (`python3 -m pytest tests/test_model.py`, commit 8ed6a40). The latch warning is now switched off around that block, which holds an event time on purpose.

## Inverter limiter without gain at ss

The first prescaler took the tank through its MIM taps into a self-biased inverter (rppd feedback) and two more inverters in front of a TSPC divider. At ss_hot it did not divide 2.82 GHz even at 0.8 V of tank. At 1.08 V an inverter near mid-supply draws only a few uA per um at ss, so it has about unity gain at 2.8 GHz, and the 78 kohm feedback rppd added about 7 fF of its own. A differential pair with a mirror load ahead of an inverter did divide at ss_hot, but its output's level missed the inverter's threshold at ss_cold. The first divider is now a current-mode latch pair clocked straight from the taps, and a mirror-load pair brings its output at half the tank frequency to full swing (presc bench, schematic).

## Current-mode divider stuck or free-running

The first current-mode divider (2.5 kohm loads, a 2u tail on TUNE) stayed at its balanced state at ss_hot and ran free at ff_cold, because its latches had too little gain and their own rate lay far above the band. With 9 kohm loads and a 0.7u tail it divided at all four corners, and one clock pair now feeds the sense pair of one latch and the hold pair of the other, which saves two devices. With the 0.7u tail the smallest amplitude divided at 2.82 GHz at ss_hot was exactly half the tuning mode's smallest, so the tail is now 0.9u, which gives 0.25 of it at every corner and moves ff_cold's lowest divided frequency from 1.8 to 2.0 GHz.

## No operating point with the prescaler running at ss_cold

With TUNE high from the start, the operating point at ss_cold failed (gmin and source stepping), and the transient operating point of the loaded core ran for minutes without an end. The latches and the TSPC nodes have no well-conditioned DC state there. The operating point with TUNE low converges at every corner, so the prescaler and tuning-mode benches raise TUNE 0.5 ns into the run.

## Tuning benches called a helper that no longer existed

After the merge of the tuning loop and the prescaler, the tune bench, tune_osc and the tuning-mode amplitude script still built their bench with `params.hand_bench`, which an earlier commit had folded into `ngspice.Bench` (it now takes the extracted core by itself). None of them could run on the merged main, so the tune row could not be judged. They now build `ngspice.Bench` directly. The amplitude script is gone, because the tune bench with `--all-banks` now prints the tuning amplitude of every bank code.

## Running-tank runs with the prescaler off

The tune bench ran the running tank on the loaded core with TUNE low, so its correction table and amplitudes left out the running prescaler, whose clock pair loads the tank through the taps. The running runs now raise TUNE 0.5 ns into the run, as the tuning mode does. The AC runs that find the parked and lowest running codes still have TUNE low, as the search and receive do.

## Prescaler bias from a fraction of VDD

With the prescaler running, the smallest tank amplitude in the tuning mode is 0.122 V (ss_hot, bank code 10, counted at code 31, its lowest running code). The prescaler then had to divide 61 mV at 2.82 GHz, and it divided only 130 mV at ss_hot and ff_cold. Its clock pair took its gate bias from a 0.75 VDD divider and its current through a 0.9u tail switch on TUNE, so the cell drew 171 uA at ss_hot and 308 uA at ff_cold with no input. A 1.8u tail divided 95 mV at ss_hot but not 160 mV at ff_cold, where a 0.6u tail divided below 50 mV. Taps of 5u alone gave 85 mV at ss_hot and 110 mV at ff_cold (hand runs of the presc bench's trial at 2.82 GHz, schematic, not committed). The clock pair now mirrors a diode fed from TUNE through 18 kohm, with no tail switch, so its overdrive follows the process. With 3.5u taps this divided 53.6 mV at ss_hot and 43.2 mV at ff_cold at 2.82 GHz, but at ff_cold 122 mV divided only down to 2.3 GHz against the 2.24 GHz of presc_f_low (`signoff sim signoff/srx.toml presc --corner CORNER` at commit f3fca1c, schematic), so the taps are now 5u.

## Floating TSPC foot with TUNE low

The diode bias replaced the divider that had also tied the TSPC dividers' foot to VDD. With TUNE low the foot then floated, every operating point of a deck with the prescaler went into gmin stepping (the tune bench's AC took 77 CPU-seconds at tt instead of 15), and at ss_cold the operating point failed (`python3 benches/tune.py ss_cold --all-banks`). A 100 kohm rppd now holds the foot at VDD.

## The prescaler's taps loaded the receiving tank

With TUNE low the prescaler's 37.5 fF taps still reached the clock pair's gates and their 20 kohm bias resistors, whose resistance lies near the taps' reactance, where a series RC takes the most conductance. The tank's AC at bank code 7 gained 21 to 24 uS of loss and lost 2 MHz (ss_hot, tt and ff_cold, hand runs at commit cf9f773, extracted core), and with the earlier taps the model bench gave -63.5 dBm at ss_hot against -65.9 dBm before the prescaler, a band of 50 MHz at ff_cold and 4.3e-4 for verdict_zero_low there (model bench runs at commit f3fca1c). An NMOS switch between each tap and its gate barely turned on, because the gates sit near 0.7 V: the gate swing fell to a quarter of the tap's and no frequency divided (presc bench at tt). The switches are now PMOS on the tank side, where the tank sits at VDD, with their own TUNE inverter. With TUNE low the tank then carries 0.5 to 1 uS and 0.7 MHz more than with no prescaler at all (hand runs at commit e2133d9).

## Prescaler range held at fixed frequencies

The presc rows first asked for division from 2.24 GHz (ss_cold's lowest bank frequency) to 2.82 GHz (10% above ss_hot's highest) at every corner. With the tap switches in place, ff_cold divided down to 2.3 GHz only, while its own lowest bank frequency is 2.311 GHz. The bench now takes each corner's range from the bank's AC (the lowest frequency, and 10% above the highest) and prints the margins past both ends.

## Floating tap plates after the switches

In the first CI run with the prescaler's tap switches (commit 7345bc1) the bank bench at ss_cold had no operating point (gmin and source stepping failed), and S11's operating point converged only by ngspice's transient fallback. With TUNE low the taps' inner plates sat between an open switch and a MIM, with no DC path but the switch's leakage. Two minimum PMOS keepers, on while TUNE is low, now hold them at VDD, which the tank's common mode already is, so they take nothing from the tank. The same rerun of the presc bench at ss_cold stopped because ngspice had written one time point twice at a breakpoint, which the measurement took as a record running backwards. It now keeps the later of two equal time points and still refuses a record that runs backwards.

## A bank code counted at the top code

With the tap switches in place, the tune bench's lowest running code comes from the AC with TUNE low, while the count runs with the taps connected. At ss_hot bank code 10 first ran at code 30, so it was counted at code 31, one code past it, and its swing there was 76 mV (`python3 benches/tune.py ss_hot --all-banks`, commit e2133d9), under what the prescaler had been checked at. srx_tune now passes over a bank code whose lowest running code leaves fewer than two codes above it. At ss_hot that is bank code 10, which receives at 2.343 GHz, below the band, and the smallest swing that is counted is 145 mV (bank code 9), at which the presc bench now runs.

## The band at ff_cold moved with the bank choice

The benches choose the bank code whose resonance at DAC code 16 lies nearest 2.42 GHz, and at ff_cold bank codes 7 and 8 lay within a MHz of a tie. The prescaler's taps moved the tank down by 0.7 to 2 MHz and the choice went from bank code 8 to 7, where the found code 7 has -2.2 uS of small-signal net conductance: its kicked tank still stays under 100 mV at 1 us, so the search keeps it, and the tank is parked at critical. The band at -55 dBm went from 30.25 MHz to 90 MHz (model bench, CI runs of e94de07 and 6f54446), while the gain budget's rows at the top of the found interval still hold. It stays in `signoff/pending`, because a band that follows where critical falls within one DAC step needs a push that shrinks where the gain is high, which the margins step takes up.

## S11 with the drawn LNA

The drawn gate carries about 46 fF to VSS against the 10 fF that the schematic had estimated, most of it the DC block's 50 um bottom plate (Metal5) over the substrate, with the poly bar, the strap and the tab. With C2 at 130 fF the extracted LNA gave -7.2 dB at ss_cold against -8. C2 at 74 fF gave -16.5 to -17.8 dB extracted, but the schematic, which now carries no wire load, fell to -5.9 to -7.6 dB, and the specification states S11 on schematic transistors. C2 is now 108 fF (8.5 um square), between the two: -9.48 dB extracted and -9.29 dB on the schematic, each at its worst corner (`signoff sim signoff/srx.toml s11`, with and without `--schematic`, C2 swept from 7.0 to 8.6 um).

## The merged netlists lost pre_layout=0

Magic writes pre_layout=0 on every extracted MOS, which tells the kit's model to leave the gate's overlap and fringe capacitance to the extraction. `layout/merge_extracted.py` kept only w, l, the junction terms and m, so the merged core (and at first the merged LNA) took the model's own estimate on top of Magic's. The LNA showed it: merged, its input impedance at 2.42 GHz was 49.4 + j22.8 ohm against 55.7 + j1.5 ohm unmerged, and S11 at tt -10.95 dB against -18.33 dB (s11 bench, hand runs). Every parameter beyond the shared ones now goes through unchanged, and a test checks it. The merged core of every earlier run had the same fault, so its figures from before this change carry a little too much gate capacitance on the pair, the switches and the DAC.

## The detector's gate trunk

In the first drawing of srx_ed the coupling MIM and the gate resistors sat below the bias divider, so g1 ran on a 44 um trunk. The one/zero transfer fell from 39.7 to 31.6 mV at tt, about a quarter of it for every 10 fF on g1. They now sit just above the follower row, and the transfer is 36.1 mV (ed_transfer bench, extracted).

## The drawn buffer's gain

The first drawing of srx_dsc gave a gain of 0.94 to RFO at tt against 1.32 on the schematic. Each fF on RFO costs about 2% of it, and the RFO line ran beside d1, which swings the other way, which cost 13%. RFO now runs outermost with an empty track beside it and the gate resistors hang under the coupling MIMs, which gave 1.09 at tt and 0.83 at ss_hot (dsc_balance bench, extracted). With it the tank amplitude that the threshold takes at ss_hot went from 115.6 mV to 190 mV, past the 150 mV top of the threshold bench's transfer, whose nominal run then stopped before it measured decision_fall. The transfer now runs to 300 mV of tank.

With pre_layout=0 kept, the extracted tank sat 2% higher in frequency, and bank_low at ff_cold went to 2.3621 GHz against at most 2.36 (bank bench at the four corners, drawn blocks extracted). The fixed MIM went back up from 16 to 17.2 um, which gives 2.3204 GHz at ff_cold and 2.5210 GHz at ss_cold, 40 and 36 MHz inside the band's two ends, and a largest step of 23.1 MHz at ss_hot.

## Sensitivity at ss_hot with the drawn detector

With the buffer, the detector and the LNA drawn, the model bench at ss_hot gave -60.4 dBm of sensitivity and -57.9 dBm with the slicer's threshold 3 sigma high (row sens_threshold_high, at most -60), against -64.7 and -62.8 dBm with the same three blocks as schematics (model bench runs at ss_hot). The model's detector transfer at 150 mV of tank fell from 45.8 to 36.9 mV, because the follower's gate load on g1 and the side coupling between g1 and g2 divided the tone behind the 8 um coupling MIM. The follower and its replica now have 2u fingers instead of 5u, the coupling MIM and its twin are 12 um, the gate MIMs sit lower and the g2 line runs apart from g1. The threshold then takes 104 mV of tank at ss_hot instead of 134 mV (threshold bench), and the model bench at ss_hot gave -65.6 and -63.8 dBm. The smaller gates raise the detector's offset sigma from about 2.1 to 3 mV, and the lowest of 30 samples at ss_cold is 17.1 mV against 10.1.

## The slicer's decision slowed by its clock

In the first drawing of the slicer the inverted clock ran beside outo and outr, and at the strobe it kicked them to -0.19 V, so at ss_hot the decision took about 20 ns and the threshold bench, which reads DOUT 21.5 ns after the strobe, read a higher threshold. The clock columns now sit at the inverter's end and the tail is 0.6u instead of 0.3u, which decides about 4 ns sooner. A 1.4 fF difference between the wiring of outo and outr moved the trip at ss_cold by 10 mV, so every row is mirrored with mirror-image wiring. Wire loads estimated to ground alone gave 6 mV at ss_hot against 31 mV extracted, because the coupling of xo, xr, outo and outr to each other and to tail matters, and the unit-form schematic that centred the threshold carried those couplings.

## The LNA's cascode gates and the antenna rules

LEN carries a 36.5 um MIM, whose plate area against the cascode's eight 5u x 0.13u gates broke the kit's antenna ratio on TopMetal1 and TopMetal2 (16 items in the kit's antenna deck). A flipped MIM would have moved the violation to Metal5, so LEN first got a kit antenna diode (dantenna, 0.78 um square). Its model stopped every transient of the front end with a time step too small at the diode's corner part, which has 486 kohm of series resistance and no capacitance (model parameters at tt, quench run), so the diode is now the drain of an off NMOS (2u x 0.5u, gate and source on VSS) beside the cascode. A 1u x 0.13u one broke the ratio with a diode on VSS instead, whose metal is large against so small a gate (kit's antenna deck).

## The model bench timed out

On the 2.0 GHz Xeon with every bench of the run sharing the cores, a corner of the model bench took longer than its 10 minute time-out, and every corner stopped before its BER figures. The command benches' time-outs now allow for that machine (ook and model 60 minutes, quiet and tune 45).

## The DAC currents at ff_cold and the slicer's operating point

The model's tank tables take each code's DAC current from the supply current of an operating point in CAL mode, less that of the quench. In the CI run of da1eb94 the unit-form slicer's latch came out balanced in the operating points of some codes at ff_cold and drew its 79.5 uA tail current there, and 0.9 nA at the next code, so the currents fell from code 4 to 5, 7 to 8, 15 to 16, 20 to 21 and 24 to 25, and the quiet, ook and model benches stopped at ff_cold before their figures (probes of every block's supply at codes 4, 5, 7 and 8, hand run at ff_cold). The tank deck now leaves the slicer's own current out, through a probe in its supply, and the currents rise at every code (`python3 benches/params.py ff_cold tank`, 48 CPU-seconds). No CI run has been made since.

## S11 with the tank at its park

The s11 bench holds the DAC at code 0 with the pedestal on, about 670 uS of net conductance at tt, a state that the tank never holds while it receives. With the LNA on and the tank parked at the highest DAC code below critical, as in the first 25 to 45 ns of every bit and in every CAL-mode trial of the search, the input turns active at the tank's resonance. The s11_park bench takes the worst over that park at every bank code whose resonance lies in the band, and over the quench. It gave +15.6, +5.4, +13.2 and +12.1 dB at tt, ss_cold, ss_hot and ff_cold on the schematic and +28.7, +15.9, +12.3 and +18.2 dB with the drawn blocks extracted (signoff sim of s11_park, both views), while the quench alone stays between -9.2 and -12.6 dB.

The LNA's reverse admittance at 2.42 GHz is about -6 - j34 uS on the schematic at tt (-4 - j45 uS extracted), through the input device's gate-drain capacitance and the cascode's output conductance, and the forward one about 6 mS. The tank at OUTP presents about 1/(4 G) at resonance, so the gate sees Y12 Y21/(4 G) in parallel, which outgrows the source's conductance once the net conductance G falls below roughly 40 to 55 uS on the schematic and 70 to 100 uS extracted. The DAC's grid puts the park anywhere between 0 and one LSB (30 to 70 uS) above critical, and the runs found parks at 1.0 to 8.7 uS. Any finite isolation therefore leaves a park state that misses -8 dB.

Three attempts on the schematic, each run through the s11_park bench at the four corners:

- A cascode 0.3 um long instead of 0.13 um cut |Y12| from 35 to 27 uS. Worst S11 +29.9 dB at tt (park 0.5 uS), +24.9, +21.8 and +17.9 dB at the other corners.
- A second cascode below the first, its gate at 0.8 LEN from an rppd divider with 1 pF, cut Y12 Y21 by 11 to 12 times but cost 1.7 to 1.9 dB of gain and 14% of the LNA's current. Worst S11 +0.44 dB at tt (park 1.4 uS), -11.06 at ss_cold, -8.58 at ss_hot and -8.78 at ff_cold.
- A 2.3 fF MIM from OUTN to the input gate neutralises the gate-drain path, leaving Y12 about -6.5 + j0.4 uS at tt. Worst S11 -5.77 dB at tt, +1.02 at ss_cold, +26.0 at ss_hot (park 0.22 uS) and -0.10 at ff_cold.

The neutralising MIM added to the second cascode made it worse (+2.4 to +32.8 dB), because the second cascode had already taken most of the path that the MIM cancels. None meets the row, and the analysis shows that none can while the park may fall arbitrarily close to critical, so the LNA is unchanged. The row s11_park stays in `signoff/pending` as unmet, and each attempt's change and runs are recorded in `doc/attempts/`.
