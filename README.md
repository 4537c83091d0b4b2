# SRX: 2.4 GHz super-regenerative OOK receiver front end

SRX is a hard IP block for a body-area-network radio on IHP SG13G2. It receives on-off keyed data at 5, 3 or 1 Mb/s in the 2.36 to 2.485 GHz band from a 50 ohm antenna, and gives one decided bit per quench period on DOUT. It runs from 1.08 to 1.32 V between -40 and 125 C, from a quench clock (QCLK, at the data rate with a 100 ns high time) and a 10 uA bias reference (IREF) that the host supplies. Every block is a transistor-level circuit of sg13_lv devices, cap_cmim and rppd. The oscillator core (cross-coupled pair, tuning bank and tail DAC) and the signal path (LNA, buffer, detector and slicer) are drawn, and every row simulates them extracted. The only lumped parts are the 3 nH tank coil, for which the kit has no model, and the off-chip gate inductor of the input match.

SRX calibrates itself after power-up. The calibration logic (`rtl/srx_cal.sv`, synthesisable SystemVerilog) first tunes the 4-bit bank to the channel that the host gives on CH: a transistor prescaler divides the running oscillator by 16, and `rtl/srx_tune.sv` counts it against QCLK at every bank code. It then finds the DAC code with the start-up search (`rtl/srx_search.sv`), whose verdict on the chip is the slicer's decision in CAL mode. A real-number model of the front end (`model/srx_model.sv`, under Verilator) takes its parameters from block simulations at each corner, and the logic runs against it. The datasheet is `doc/datasheet.rst`.

The technique is the combined digital and analog quench of the reference design ("A 500 uW 5Mbps ULP Super-regenerative RF Front-End", Vidojkovic et al., Sections II and III.D). A 5-bit current DAC parks an NMOS cross-coupled LC oscillator just below its critical current, and once per bit a sawtooth, turned into current by a switched transconductance stage, rides on top of it and carries the oscillator through critical. The LNA rests for the first half of the quench. A carrier makes the oscillation grow past the detector threshold before the strobe, and without one it stays small. At 3 and 1 Mb/s only the quench grows, as in the reference design (Sections I and IV), and the active part stays that of 5 Mb/s.

## Block diagram

```
   50 ohm   Lg (off-chip)               CT = VDD
  RF --||--UUU-- RFIN --> srx_lna --> OUTP ==[ srx_coil ]== OUTN --> srx_dsc --> RFO --> srx_ed --> EDO --+
                           ^ LEN        |                    |                                  +-> EDR --+
                           |            +==[ srx_core: pair, bank B[3:0], DAC DP, DG[4:0] ]==+            v
                           |            |   TAIL <-- srx_aqg <-- RAMP, DP, D[4:0], VBD       srx_slicer --> DOUT --+
                           |            +--> srx_presc (TUNE) --> FDIV --------------------------------------+      |
  QCLK, CAL, D[4:0] --> srx_phase --> LEN, DP, DG[4:0], RAMP reset, SCLK ----------------------> SCLK     |      |
  IREF --> srx_bias --> VBL, VBD, VBA, VBS, VBE (to every block)                                          v      v
  QCLK, rst_n, start, CH[11:0] --> srx_cal [ srx_tune --> srx_search ] <-- FDIV, DOUT (loud)
                                     --> CAL, TUNE, B[3:0], D[4:0], busy, done, statuses
```

The analog front end is `cells/srx_top.sp`, and the calibration logic is `rtl/srx_cal.sv`, which the host's digital side instantiates beside it (standard cells, through the stock OpenROAD flow).

| pin of srx_top | direction | function |
|---|---|---|
| RFIN | in | RF input, matched to 50 ohm with the off-chip gate inductor in the quench; with the tank at its park the input turns active at the tank's resonance (row s11_park, unmet) |
| QCLK | in | quench clock at the data rate (5, 3 or 1 MHz), high for the last 100 ns of each bit; 5 MHz while calibrating |
| IREF | in | 10 uA bias reference |
| CAL | in | 1 holds the DAC on at code D with the sawtooth reset (tuning and the search's trials), 0 to receive |
| B3 to B0 | in | bank code, from srx_cal |
| D4 to D0 | in | DAC code, from srx_cal |
| TUNE | in | 1 runs the prescaler (tuning mode, with CAL = 1), 0 leaves it at leakage with FDIV low |
| DOUT | out | decided bit, valid from the QCLK rising edge after its strobe; the search's verdict in CAL mode |
| FDIV | out | tank frequency divided by 16, full swing |
| VDD, VSS | supply | 1.08 to 1.32 V |

| pin of srx_cal | direction | function |
|---|---|---|
| qclk, rst_n | in | QCLK and an asynchronous reset, active low |
| start | in | a calibration starts at the first QCLK rising edge with start high |
| ch[11:0] | in | channel frequency in units of f_QCLK / 4, so 1.25 MHz at 5 MHz (2.42 GHz is 1936) |
| fdiv, dout | in | FDIV and DOUT of srx_top |
| cal, tune, b[3:0], d[4:0] | out | CAL, TUNE, B3 to B0 and D4 to D0 of srx_top; after done, b and d hold the found codes |
| busy, done | out | calibration running, and codes found |
| no_fdiv, code0_loud, top_quiet | out | statuses: no bank code ran, code 0 was loud, code 31 was quiet |
| kick | out | the search's 2 uA kick for the testbenches, left open on the chip |

Each period starts with a quench and ends with the strobe:

| phase | QCLK | tail current | LNA | what it does |
|---|---|---|---|---|
| quench | low, from the end of the hold-off | none: DAC, pedestal and sawtooth off, RAMP held at VSS | off until about 60 ns after the fall, then on | the tank dies out, and the LNA's return rings down in the passive tank |
| Q-enhancement | high, from the rising edge | the DAC at code D at its CAL-mode current | on | the tank, within about one LSB below critical, integrates the carrier with a high Q |
| regeneration | high, from about 20 ns (hot) to 45 ns (ss_cold) in | the DAC plus the stage's current, rising through critical | on | a carrier grows past the detector's threshold, and without one the tank stays small |
| strobe | falling edge, then the hold-off | unchanged until the hold-off ends | on | the slicer decides on a detector that stands still |
| CAL = 1 | any | the DAC at code D, RAMP held at VSS | on | the start-up search's trials |
| CAL = 1, TUNE = 1 | 5 MHz | the DAC at srx_tune's code, past critical | on | the tank runs, and the prescaler divides it for srx_tune's count |

At the QCLK rising edge srx_phase opens the DAC lines (DP and DG[4:0]) and releases RAMP, 1.0 to 2.7 ns after the edge. The DAC starts at its CAL-mode current and stays there, because srx_aqg holds one dummy unit on VBD for every DAC unit. The dummies' drains are high in the quench and are pulled low as the DAC opens, so their gates take back the charge that the DAC's units give to VBD as they leave triode, which otherwise lifted the DAC by 2.6 LSB at tt when it opened. In srx_aqg a 6 uA PMOS from VBA charges RAMP (a 20u x 20u MIM) against a diode matched to the VBD diode, so RAMP climbs and settles at VBD's voltage. The stage's fingers on RAMP have the W/L of 9% of each DAC bit and are 0.35u long. The pedestal's finger is always enabled and the bits' follow D[4:0] through static switches, so the stage's current is a share of I_DAC(D), which tracks the critical current over the corners. Short fingers lose more to velocity saturation where mobility is high, so the share at the strobe is largest at ss_hot, whose LNA and detector are the weakest, and smallest at the cold corners. With a carrier present the oscillation grows past the detector's threshold before the period ends, and without one it stays small.

At the QCLK falling edge SCLK (one inverter of QCLK) rises, the slicer compares the detector with its replica, and the SR latch holds the bit until the next strobe. The DAC and the sawtooth stay on until the hold-off ends (a long PMOS charging a small MIM in srx_phase), 11 to 27 ns after the fall, so the detector stands still while the slicer decides. The LNA then rests until an rppd delay in srx_phase ends, about 60 ns after the fall at tt and 43 to 91 ns over the corners, so its return rings down in the passive tank at least 9 ns before the DAC opens. Its cascode gate (LEN) carries 2 pF, which hold it at AC ground while the LNA runs. In CAL mode the LNA stays on. The user reads DOUT at the next QCLK rising edge.

| block | contents | current at tt |
|---|---|---|
| srx_bias | IREF's diode, the mirrors of VBA, VBD, VBS, VBE and VBL, and their decoupling | IREF and 29.5 uA of lines |
| srx_lna | cascode common source, rppd gate bias, capacitive match, 2 pF and an antenna diode (an off NMOS's drain) on the cascode's gate (LEN) (drawn) | about 450 uA while LEN is high |
| srx_coil | centre-tapped 3 nH coil, lumped, Q 12 | |
| srx_core | cross-coupled pair, 4-bit MIM bank, switched pedestal and five DAC bits (drawn) | I_DAC(D) from the QCLK rising edge to the end of the hold-off |
| srx_aqg | sawtooth mirror, the stage's fingers into TAIL, and the dummy units on VBD | 6 uA into RAMP, the stage rising to 12% of I_DAC(D) at the strobe, about 75 uA into the dummies in the quench |
| srx_dsc | AC-coupled NMOS pair with mirror load, rppd gate bias (drawn) | 150 uA of tail and 8 uA of divider, always on |
| srx_ed | weak-inversion follower with C_ED and its replica, rppd gate bias (drawn) | 3 uA a follower and 5 uA of divider |
| srx_slicer | PMOS-input StrongARM latch with its threshold from six EDO and two EDR input units, and NAND SR latch (drawn) | dynamic |
| srx_phase | hold-off, LNA rest, RAMP reset, DAC line drivers and SCLK | dynamic |
| srx_presc | two 37.5 fF taps on the tank behind PMOS switches that TUNE closes, a current-mode first divide-by-2, a full-swing pair and three TSPC dividers (51 MOS) | 196 to 392 uA over the corners while TUNE is high (presc bench), leakage otherwise |

The logic is three synthesisable SystemVerilog modules: `rtl/srx_cal.sv` (the power-up sequence), `rtl/srx_tune.sv` (the bank tuning, with its generated correction table `rtl/srx_tune_table.sv`) and `rtl/srx_search.sv` (the DAC search). The currents are the bias currents that the netlists set, except those of srx_aqg's stage and dummies, which come from the quench runs on the extracted core at tt. The datasheet gives the power of each block from one transient.

SRX has no feedback amplifier and no self-biased block. Every bias comes from IREF through mirrors in srx_bias (the sawtooth's diode is fed from VBA too) or from rppd dividers on VDD (the gate biases of srx_dsc and srx_ed), and the LNA's rest and the hold-off are delays of logic gates, so no stability or start-up bench applies.

DOUT is not defined from power-up until the first strobe. The SR latch in srx_slicer is a pair of NAND gates with no reset input, and while SCLK is low both of its inputs are held high, so it keeps whatever state it came up in. The netlist guarantees only that each SCLK rising edge (the QCLK falling edge) sets or resets the latch from the StrongARM's decision, once the supply and the bias lines have settled. Until the start-up search has set D, those decisions are not data either.

## Results

Every figure below is from the CI run of commit 01561b9 (`.ci/run` on a clean clone with an empty HOME on this machine, an eight-core Intel Xeon at 2.0 GHz, `signoff run` on every configuration). The last column says where each figure comes from. srx_core.toml, srx_lna.toml, srx_dsc.toml, srx_ed.toml and srx_slicer.toml ended SIGNOFF PASS, and srx.toml ended SIGNOFF OPEN with two items open, both listed in `signoff/pending`: model_next at ff_cold (the model 1.021% under the transistors against 1%) and s11_park at every corner. In that run the s11_park row's three attempts were written as text where signoff reads the names of record files, so it printed the row as an error beside its figures. The records are now files in `doc/attempts/`. Figures in italics miss a stretch row, which gates nothing.

S11 fails with the tank at its park. With the LNA on and the DAC at the highest code below critical, as in the first 25 to 45 ns of every bit and in every CAL-mode trial of the search, the tank's impedance at resonance grows as one over its net conductance, and the LNA's reverse path carries it to RFIN, so the input turns active there. The s11 row's figure is the worst over the quench and the park, from the s11_park bench, and it misses -8 dB at every corner. The s11 bench's own state, the DAC at code 0 with the pedestal on, meets it. The row stays in `signoff/pending` with three recorded attempts (`doc/attempts/`).

| row | figure | limit | tt | ss_cold | ss_hot | ff_cold | source |
|---|---|---|---|---|---|---|---|
| s11, s11_park | worst S11 across 2.36 to 2.485 GHz over the quench and the park (dB) | at most -8 | 28.72 | 15.94 | 12.31 | 18.21 | drawn blocks extracted; unmet |
| s11 | the same with the DAC at code 0 and the pedestal on, the s11 bench's state (dB) | at most -8 | -11.98 | -9.517 | -12.23 | -11.37 | extracted LNA loaded by the drawn blocks |
| bank_low | lowest bank frequency (GHz) | at most 2.36 | 2.291 | 2.24 | 2.263 | 2.32 | drawn blocks extracted |
| bank_high | highest bank frequency (GHz) | at least 2.485 | 2.558 | 2.521 | 2.552 | 2.564 | drawn blocks extracted |
| bank_step | largest step between adjacent codes (MHz) | at most 28 | 21.33 | 22.38 | 23.14 | 19.39 | drawn blocks extracted |
| dnl, dnl_corners | largest DAC DNL of 30 fixed-seed samples, loaded by the pair (LSB) | at most 0.5 | 0.224 | 0.231 | 0.1717 | 0.2533 | drawn blocks extracted |
| dnl_core | the same, drawn core alone with its wire resistance (LSB) | at most 0.5 | 0.1977 | 0.263 | 0.2266 | 0.2332 | extracted core (rc) |
| (search) | bank code / DAC code found by srx_search on the model |  | 7 / 11 | 5 / 9 | 6 / 24 | 8 / 7 | model |
| quiet_found | tank 1 us after the kick, found code (mV) | at most 100 | 2.51e-04 | 61.73 | 96.03 | 3.50e-06 | drawn blocks extracted |
| loud_next | the same, next code (mV) | at least 100 | 128.9 | 173.3 | 200.3 | 120.5 | drawn blocks extracted |
| model_next | model against transistors at the next code (%) | -1 to 1 | -0.4705 | -0.06768 | -0.3411 | -1.021 | model and drawn blocks extracted |
| ook_tt, ook | errors in 0 10110010 at -55 dBm | 0 | 0 | 0 | 0 | 0 | drawn blocks extracted |
| dout_delay | worst SCLK-to-DOUT delay in the pattern (ns) | at most 50 | 6.849 | 8.056 | 11.25 | 4.666 | drawn blocks extracted |
| power | average power over the pattern (mW) | at most 1.8 at tt | 1.64 |  |  |  | drawn blocks extracted |
| agree | model against transistors, detector one/zero separation (dB) | at most 3 | 0.1795 | 0.2037 | 0.6313 | 0.02937 | model and drawn blocks extracted |
| agree_offset | the same with the carrier 10 MHz above or below, the larger (dB) | at most 3 | 0.6078 |  |  | 0.9633 | model and drawn blocks extracted |
| lift | DAC's own excess over its CAL current in the window (LSB) | at most 0.25 | -0.1646 | -0.1784 | -0.1884 | -0.0101 | drawn blocks extracted |
| sawtooth | stage's current at the strobe over I_DAC(D) | 0.0904 to 0.1356 | 0.1186 | 0.09143 | 0.1322 | 0.1044 | drawn blocks extracted |
| bw | carrier-offset range with a BER below 1e-3 at -55 dBm (MHz) | at most 30 | 22 | 21 | 20 | 29.25 | model, noise estimate |
| sens, sens_tt | input power for a BER of 1e-3 at 5 Mb/s (dBm) | at most -60 | -70.15 | -70.62 | -65.67 | -74.47 | model, noise estimate |
| sens_3mbps | the same at 3 Mb/s, quench tables at 3 MHz (dBm) | at most -60 | -69.65 | -69.62 | -65.3 | -74.31 | model, noise estimate |
| sens_1mbps | the same at 1 Mb/s, quench tables at 1 MHz (dBm) | at most -60 | -69.15 | -69.86 | -65.01 | -74.22 | model, noise estimate |
| sens_threshold_low, _high | sensitivity with the slicer threshold 3 sigma low / high (dBm) | at most -60 | -72.69 / -68.15 | -73.66 / -68.38 | -67.99 / -63.58 | -77.03 / -72.52 | model, noise estimate |
| gain_bottom_one | one at -60 dBm at the bottom of the found interval, over the threshold (mV) | at least 0 | 55.39 | 23.71 | 13.3 | 91.87 | model |
| gain_top_zero | zeros read as ones at the top of the found interval | at most 1e-4 | 0 | 0 | 0 | 0 | model, noise estimate |
| gain_short_window, gain_long_window | the same two cases with the sawtooth of the supply and MIM crossings (mV / BER) | at least 0 / at most 1e-4 |  | 26.53 / 0 | 28.01 / 0 |  | model |
| (verdict) | DAC code found with the slicer's verdict, threshold 3 sigma low / high, kicked and from noise |  | 11 / 11, 11 / 11 | 9 / 9, 8 / 8 | 24 / 24, 23 / 24 | 7 / 7, 7 / 7 | model |
| verdict_sens_low, _high | sensitivity at that code with that threshold (dBm) | at most -60 | -72.69 / -68.15 | -73.66 / -68.38 | -67.99 / -63.58 | -77.03 / -72.52 | model, noise estimate |
| verdict_one_low, _high | one at -60 dBm one step below the slicer's flip, over the threshold (mV) | at least 0 | 63.34 / 43.1 | 29.12 / 8.12 | 26.08 / 5.684 | 94.7 / 73.91 | model |
| verdict_zero_low, _high | zeros read as ones at the slicer's flip | at most 1e-4 | 0 / 0 | 0 / 0 | 0 / 0 | 3.33e-05 / 0 | model, noise estimate |
| sens_stretch | sensitivity (dBm), stretch | at most -65 | -70.15 | -70.62 | -65.67 | -74.47 | model, noise estimate |
| bw_stretch | carrier-offset range with a BER below 1e-3 at -55 dBm (MHz), stretch | at most 15 | *22* | *21* | *20* | *29.25* | model, noise estimate |
| threshold | lowest decision threshold of 30 samples (mV) | at least 10.1 | 19.06 | 15.14 | 23.86 | 20.75 | drawn blocks extracted |
| threshold_mean | mean threshold (mV) | 20 to 40 | 31.26 | 26.73 | 35.44 | 30.44 | drawn blocks extracted |
| threshold_spread | sigma over mean | at most 0.25 | 0.1306 | 0.1502 | 0.1146 | 0.1311 | drawn blocks extracted |
| decision_fall | threshold moved by the falling detector (mV) | -1 to 1 | 0.0666 | 0.0605 | 0.0781 | 0.0605 | drawn blocks extracted |
| (threshold_tank) | tank amplitude at the nominal threshold (mV), stretch | at most 150 | 67.34 | 53.27 | 103.6 | 53.92 | drawn blocks extracted |
| tune | channels of 2.36 to 2.485 GHz (1.25 MHz apart, 101) for which srx_cal picks a wrong bank code | 0 | 0 | 0 | 0 | 0 | model with the extracted core's tables |
| presc_f_high, presc_f_low | division by 16 past 10% above the highest / below the lowest bank frequency, at the smallest tuning swing (MHz) | at least 0 | 900 / 600 | 300 / 900 | 300 / 600 | 900 / 300 | schematic |
| presc_amplitude | smallest swing divided at the top of the range, over the smallest tuning swing | at most 0.5 | 0.1141 | 0.2688 | 0.3109 | 0.2547 | schematic |
| presc_current, presc_off | prescaler's supply current running (uA) / with TUNE low (nA) | at most 500 uA / 1 uA | 287.1 / 0.32 | 195.9 / under 0.01 | 201.6 / 3.4 | 392 / 0.18 | schematic |
| tune_fdiv | FDIV times 16 against the running tank's frequency, tuning mode at bank code 7 (%) | -0.1 to 0.1 | 5.5e-05 |  |  |  | drawn blocks extracted |
| search_bench, search_reset, cal_reset | failed checks of the search bench (14 cases), unknown outputs of srx_search and srx_cal after reset | 0 | 0 / 0 / 0 | | | | model (Verilator), Icarus |
| flow_drc, flow_antenna | routed DRC and antenna violations of srx_cal (srx_tune and srx_search) | 0 | 0 / 0 | | | | OpenROAD flow |
| setup, hold | worst slack at the slow and fast Liberty corners, 5% derate (ns) | at least 0 | slow 1.28 / 0.74, fast 3.83 / 0.23 | | | | OpenROAD flow |
| lna_outp_cap | capacitance that the LNA adds to OUTP at 2.42 GHz (fF) | 38 to 49.5 | 45.01 | 41.03 | 44.36 | 45.38 | srx_lna alone, extracted |
| dsc_balance | load on OUTP less that on OUTN (fF) | -3 to 3 | -1.097 | -0.4529 | 0.4512 | -2.314 | srx_dsc alone, extracted |
| ed_one | EDO minus EDR 20 ns into a 200 mV tone at RFO (mV) | 25 to 55 | 45.51 | 52.87 | 33.8 | 54.63 | srx_ed alone, extracted |
| slicer_trip | EDO minus EDR that trips the slicer, no mismatch (mV) | 20 to 40 | 31.31 | 24.07 | 35.54 | 29.81 | srx_slicer alone, extracted |

"CI" is the sign-off run of `.ci/run` on a clean clone (`signoff run` on every configuration in `signoff/`, every row at every corner). "Drawn blocks extracted" means that srx_core, srx_lna, srx_dsc, srx_ed and srx_slicer are their extracted layouts (capacitance; the core's and the LNA's parallel units merged) and every other block is the schematic with junction areas and estimated wire loads. signoff's own table labels these rows "on the schematic"; the `cells.spice` of each run folder holds the extracted blocks. The prescaler's rows run srx_presc alone, a schematic. "Model" means srx_model under Verilator with parameters measured by the same bench at the same corner. Every BER, sensitivity and bandwidth figure is an estimate, because the model's noise comes from `.noise` of the LNA and tank. The power row binds at tt only, and the other corners are given for reference.

### Schematic and extracted views

The rows that the drawn blocks move, with every block as its schematic beside the extracted figure (schematic / extracted). The schematic view is `make views` run by hand at commit 6396773 with `VIEW_BENCHES` set to s11, s11_park, bank and threshold, at the four corners, and the extracted view is the CI run of 01561b9; the circuits of the two commits are the same. The model and ook benches were not run in the schematic view: at 12 to 31 CPU-minutes a corner on this machine they did not fit beside the CI run, so sens, bw, power, agree and the ook separation have no schematic figure. The drawn blocks' schematics carry no wire loads. The specification states S11 on schematic transistors, so the schematic view's S11 is its own figure. Over the quench and the park it is +15.6 dB at worst (tt), and in the s11 bench's state -9.37 dB at worst (ss_hot).

| row | limit | unit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| s11 | at most -8 | dB | -9.875 / -11.98 | -12.94 / -9.517 | -9.371 / -12.23 | -10.54 / -11.37 |
| s11_park | at most -8 | dB | 15.6 / 28.72 | 5.39 / 15.94 | 13.24 / 12.31 | 12.05 / 18.21 |
| bank_low | at most 2.36 | GHz | 2.31 / 2.291 | 2.259 / 2.24 | 2.285 / 2.263 | 2.337 / 2.32 |
| bank_high | at least 2.485 | GHz | 2.599 / 2.558 | 2.562 / 2.521 | 2.598 / 2.552 | 2.6 / 2.564 |
| bank_step | at most 28 | MHz | 22.5 / 21.33 | 23.78 / 22.38 | 24.84 / 23.14 | 20.37 / 19.39 |
| threshold | at least 10.1 | mV | -- / 19.06 | -- / 15.14 | -- / 23.86 | -- / 20.75 |
| threshold_mean | at least 20 and at most 40 | mV | -- / 31.26 | -- / 26.73 | -- / 35.44 | -- / 30.44 |
| threshold_spread | at most 0.25 | sigma/mean | -- / 0.1306 | -- / 0.1502 | -- / 0.1146 | -- / 0.1311 |
| decision_fall | at least -1 and at most 1 | mV | 0.0358 / 0.0666 | 0.0284 / 0.0605 | 0.0457 / 0.0781 | 0.0294 / 0.0605 |
| sens | at most -60 | dBm | -- / -70.15 | -- / -70.62 | -- / -65.67 | -- / -74.47 |
| sens_tt | at most -60 | dBm | -- / -70.15 |  |  |  |
| bw | at most 30 | MHz | -- / 22 | -- / 21 | -- / 20 | -- / 29.25 |
| power | at most 1.8 | mW | -- / 1.64 |  |  |  |
| agree | at most 3 | dB | -- / 0.1795 | -- / 0.2037 | -- / 0.6313 | -- / 0.02937 |
| agree_offset | at most 3 | dB | -- / 0.6078 |  |  | -- / 0.9633 |
| ook separation |  | mV | -- / 125.5 | -- / 127.3 | -- / 102.2 | -- / 153.9 |

- s11: the drawn gate carries about 46 fF to VSS that the schematic leaves out, so C2 sits between the two views and both meet -8 dB in the s11 bench's state.
- s11_park: each view parks at its own codes, 1.0 to 5.7 uS above critical extracted and 3.7 to 8.7 uS on the schematic, and the nearer the park is to critical the worse S11 is. The drawn LNA adds 4.5 fF from OUTP to its drain and 4.3 fF from drain to gate to the reverse path.
- bank rows: the schematic view has the core as its schematic too. The extracted core's trunks and units, the LNA's drawn OUTP and the buffer's drawn inputs lower every code by 0.7 to 1.6%.
- threshold rows: the slicer's threshold is set by its drawn wiring (the capacitance of xo, xr, outo and outr and their coupling to each other and to tail). Without it the nominal threshold is 8 to 15 mV against 24 to 36 mV extracted, and at ss_cold one sample trips at rest, so the schematic view's sample rows go unmeasured. In the views run at 6396773 one sample at ff_cold also stopped with a time step too small at VBE. decision_fall follows the same threshold.

![OOK at -55 dBm at tt](doc/ook_tt.png)

The figure shows the detector (EDO), its replica (EDR) and DOUT in the ook bench at tt, with the sent bit above each period. It is drawn by `doc/plots/plot_ook.py` from the waveforms of the ook bench at tt in the CI run of 6f54446 (extracted core). The datasheet has the quench, bank, DAC, S11 and BER plots and the power of each block.

## Calibration and bring-up

The host holds srx_cal in reset while the supply and IREF come up, runs QCLK at 5 MHz with a 100 ns high time, sets CH to its channel and raises start. srx_cal then works in two steps and leaves the found codes on B3 to B0 and D4 to D0:

1. Tuning (about 0.82 ms). With CAL and TUNE high, srx_tune takes each bank code in turn, finds the lowest DAC code at which the tank runs (FDIV toggles), and counts FDIV over 64 QCLK periods two codes above it, so one count is 1.25 MHz of tank frequency. A fixed correction for each bank code (`rtl/srx_tune_table.sv`, generated from the tune bench's runs at the four corners) carries that running frequency to the receive frequency, and the bank code nearest CH wins. We tune just past critical because there the swing is small and the running tank lies only a few MHz from its small-signal resonance at every corner, where at a fixed high code the pull was 16 to 50 MHz (datasheet, "Tuning").
2. The start-up search (6 or 7.2 us). `rtl/srx_search.sv` is a five-step binary search clocked by QCLK. A trial sets its code in normal mode, so the quench that follows clears the tank, then switches to CAL mode and takes the verdict five periods, or 1 us, later. On the chip the verdict is DOUT: the slicer, strobed at every QCLK fall, compares the detector of the held tank with its fixed threshold, which stands for 57 to 116 mV of tank over the corners. The search returns the highest quiet code and flags code 0 loud and code 31 quiet.

When done rises, the host sets QCLK to the data rate (5, 3 or 1 MHz, always 100 ns high) and reads DOUT at each QCLK rising edge, one bit per period. The datasheet's "Bring-up" gives the sequence step by step with the power and sensitivity of each mode.

The specification defines a quiet code by the tank against 100 mV, so the sign-off search takes the model's tank as its verdict, and the quiet bench kicks the transistors (2 uA, 1 ns, because devices are silent in transient) at the found code and the next. The model bench runs the search again with the model's slicer as the verdict, its threshold 3 sigma below and above nominal, and holds sensitivity and the gain budget at the code that each finds (rows verdict_*). The tune bench runs srx_cal on the model for 101 channels across the band at every corner, with the model's FDIV from running-tank tables of the loaded core at that corner (row tune).

## Model

`model/srx_model.sv` follows the tank's complex envelope, dA/dt = (-G(I, |A|) A + i_in) / 2C, in a frame that runs at the tank's own resonance. The tail current I follows the quench as measured: the DAC at its CAL-mode current with its own small excess (lift_i) from its opening to the end of the hold-off, plus the sawtooth stage's current (ramp_i). G, C and the resonance follow I along the per-code tables, so the sawtooth detunes the tank as it pushes it (0.6 to 0.9 MHz a code). The model also takes the LNA's current at the carrier's offset from resonance, the kick's projection at the tank frequency, and a seeded noise current with the density of `.noise`. The detector and the slicer follow their measured transfer and threshold. `benches/params.py` measures every parameter at the bench's corner in about 170 to 200 CPU-seconds on this machine: the AC of every code, short driven transients of the loaded core for the compression, one quench transient of the whole front end with a probe in srx_core's VSS pin (the DAC's own current) and one in srx_aqg's TAIL pin (the stage's), the LNA's AC, the detector's transfer, the slicer's threshold with a linear mismatch estimate, and `.noise`. The quiet, ook and model benches each make their own, because benches share no results. The search bench runs on parameter sets in `tests/cases/search/`, written by `benches/search_cases.py` from the parameter files of a named run (the model bench runs of commit 22df635 at the four corners).

In the tuning mode the model also gives FDIV: for each bank code the lowest DAC code at which the tank runs, its start time and the running frequency two codes above it, from tables that the tune bench measures on the loaded core at its corner. Its receive path ignores the bank input and keeps the tables of the bank code that its parameter file names.

The model's selectivity is held to the transistors at tt and at ff_cold, the corner of the widest band: the ook bench runs two short transients of the whole front end with the carrier 10 MHz above and below the found code's resonance, where the band's edge lies, and compares the detector's one/zero separation with the noiseless model's on the same bits (row agree_offset).

## Drawn blocks

| block | drawn as | size (um) | area (um2) | layout |
|---|---|---|---|---|
| srx_core | pair interdigitated with dummies, bank MIMs mirrored about the tank axis, 41 DAC units in a common-centroid array inside dummies | 81.2 x 165.0 | 13,396 | ![srx_core](doc/srx_core_layout.png) |
| srx_lna | 94-finger input device on a 2 um VSS rail inside a substrate ring, the match MIMs beside its gate, the cascode above it with OUTP leaving upward, an off NMOS beside it as LEN's antenna diode | 136.4 x 73.2 | 9,977 | ![srx_lna](doc/srx_lna_layout.png) |
| srx_dsc | pair and mirror as two-finger units in d A B B A d rows inside dummies, coupling MIMs mirrored | 48.0 x 68.4 | 3,283 | ![srx_dsc](doc/srx_dsc_layout.png) |
| srx_ed | follower and replica as unit fingers in one d A B B A B A A B d row, sinks in d A B d, C_ED and its twin mirrored | 105.2 x 75.9 | 7,989 | ![srx_ed](doc/srx_ed_layout.png) |
| srx_slicer | input pair as six EDO and two EDR units in d o o r o o r o o d, every row mirrored about the latch's axis with mirror-image wiring | 30.6 x 35.4 | 1,082 | ![srx_slicer](doc/srx_slicer_layout.png) |

Each drawn block has a short KLayout script in `layout/` that places the kit's PCells, with every size in one table at its top, one line per schematic device. `layout/pcells.py` holds what the scripts share (the PCell library, via stacks, device rows and bent resistors). srx_aqg, srx_bias, srx_phase, srx_presc and the lumped coil are not drawn, and their schematics keep their junction areas and estimated wire loads. A drawn block's schematic carries none, because signoff's LVS refuses ideal capacitors in it and the extraction holds the wiring.

Every drawn block has its own configuration of kind analog (`signoff/srx_core.toml`, `srx_lna.toml`, `srx_dsc.toml`, `srx_ed.toml`, `srx_slicer.toml`) with DRC in the kit's deck, LVS, one row on the block alone that its layout can move, and a planted layout slip that LVS cannot see. signoff runs no antenna rules on analog blocks, so `make antenna` runs the kit's antenna deck on every drawn block within `make test`, and fails on any violation or a missing report.

| configuration | row | figure | limit | planted slip that the row must catch |
|---|---|---|---|---|
| srx_core | dnl_core, dnl_core_nominal | DAC DNL of the core alone with its wire resistance (LSB) | at most 0.5 | a bit one unit short (and a unit's source left open, which LVS catches) |
| srx_lna | lna_outp_cap | capacitance that the LNA adds to OUTP at 2.42 GHz (fF) | 38 to 49.5 | OUTP routed about 130 um the long way |
| srx_dsc | dsc_balance | capacitance on OUTP less that on OUTN (fF) | -3 to 3 | the route from xcp to OUTP taken round the block |
| srx_ed | ed_one | EDO minus EDR 20 ns into a 200 mV tone at RFO (mV) | 25 to 55 | g1 taken round the block |
| srx_slicer | slicer_trip | EDO minus EDR that trips the slicer, no mismatch (mV) | 20 to 40 | xo's column moved to the block's far end |

In srx.toml every drawn block has its layout key, so every row of the front end simulates the five blocks extracted (capacitance). Magic keeps every drawn finger. `layout/merge_extracted.py` merges the parallel units of the core and of the LNA into one device with m per set (28 and 2 MOS), drops the core's shorted dummies and keeps every capacitor and every other parameter Magic wrote, such as pre_layout=0. The buffer, the detector and the slicer are simulated as Magic extracted them, so each drawn finger of a matched pair draws its own mismatch in the threshold bench's 30 samples. The DC bench of the core alone (dnl_core) uses its full resistance and capacitance extraction, because only resistance can move a DC sweep.

## Setting up and running

Two commands on a fresh machine of this kind (Debian with ngspice, Verilator, Icarus Verilog, Yosys, OpenROAD with its flow scripts at `$FLOW_HOME`, KLayout's Python module at `/opt/eda/bin/python3`, the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` tool installed):

```
make          # OOK demo at the typical corner: measures the model's parameters, runs the search, sends 0 10110010, prints the sent and decoded bits
make test     # the project's tests, the drawn blocks' layout, extraction and antenna check, then signoff run on every configuration in signoff/
```

Both install the Python packages they need (numpy, pytest and matplotlib) from `requirements.txt` into a virtual environment under `build/venv`, which the Makefile puts first on PATH, so signoff's post steps and command benches run from it too. `.ci/run` installs Verilator, Icarus Verilog and python3-venv from Debian where they are missing. The demo prints each step as it starts (the model's parameters from block runs, the search, the pattern on the whole front end, the noiseless model, and at tt the two offset transients) and then its figures. It simulates the drawn blocks extracted once `make extracted` has left their netlists, as the sign-off run does, and their schematics before that, and it says which for the core. At commit d1021a9, with the extracted core, `make` took 331 s of wall time and 329 CPU-seconds on one core of this machine (an Intel Xeon at 2.6 GHz). `make demo CORNER=ss_cold` runs the demo at another corner of the specification. `make layout` writes every drawn block's GDS to `build/layout/`, `make extracted` their extracted netlists (the core and the LNA merged), `make antenna` runs the kit's antenna deck on them, `make pictures` draws their pictures, `make views` runs the benches of the rows that the drawn blocks move with every block as its schematic, `make crossings` runs the block benches at the crossings of the ranges (`doc/crossings.rst`), `make ber` sweeps the model's BER against power and carrier offset at the four corners (`doc/ber.png`), `make power BANK=.. CODE=.. CARRIER=..` gives the supply power of each block at tt from one transient, `make modes` runs a short pattern at 1 and 3 Mb/s on the whole front end at tt with the power of each block (datasheet, "Lower data rates"), and `make datasheet RUN='...' VIEWS_RUN='...' RUN_DIR=...` draws the datasheet's plots and tables from a finished sign-off run and a views run. Without PDK_ROOT the benches and `make` take `/opt/pdk`, as `.ci/run` does, and a missing kit ends them with one line that names it.

`signoff` is the project's sign-off tool and is needed to run `make test`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Benches

| bench | kind | what it runs | CPU a corner | CPU in all |
|---|---|---|---|---|
| s11 | deck and post step | AC of the LNA loaded by the tank, 50 ohm port through Lg, 26 points | 0.7 s | about 3 s |
| s11_park | command | the park of every bank code by bisection on AC sweeps of the loaded core in CAL mode, then S11 of each park in the band and of the quench, 0.5 MHz steps and 50 kHz for 3 MHz either side of each park | 14 to 81 s | 141 s |
| bank | deck and post step | 16 AC sweeps of the tank with the LNA, buffer and prescaler as loads, DAC at code 16 | 3.3 s | about 13 s |
| dnl | deck and post step | one DC sweep of the 32 codes with the running pair as load, one mismatch sample a run, 30 samples | 1 s a sample | about 2 minutes |
| dnl_core | deck and post step | the same on the drawn core alone, rc extracted, and a nominal run at tt | 2.7 s a sample | about 6 minutes |
| threshold | command | operating point and slicer bisection a sample, 30 samples; the nominal run adds the falling detector and the detector's transfer up to 300 mV of tank | about 350 s for 31 runs | 1,407 s |
| quiet | command | the model's tank, compression and quench tables and the search, then two kicked runs of 1.08 us at 20 ps on the loaded core | 773 to 884 s | 3,331 s |
| ook | command | the model's parameters and search, then 1.81 us of the whole front end at 12.5 ps and the noiseless model on the same pattern; at tt and ff_cold also the two offset transients of 306 ns | 1,444 to 1,887 s | 6,749 s |
| model | command | the model's parameters and search, the BER searches of sens, the threshold cases, bandwidth and the gain budget, the slicer's search at 3 sigma either way with its sensitivity and gain budget, and at 1 and 3 Mb/s a quench run at the mode's QCLK and a short BER bracket | 712 to 797 s | 3,018 s |
| tune | command | AC of every bank code near critical, three running-tank runs of the loaded core with the prescaler, then srx_cal on the model for 101 channels | 345 to 463 s | 1,590 s |
| presc | command | the bank's AC for the corner's range, then srx_presc alone from 275 ohm a side: outward from both ends of the range at the smallest tuning swing, the smallest swing at the top, TUNE low | 415 to 464 s | 1,763 s |
| tune_osc | command, tt only | AC of bank code 7 near critical, then 200 ns of the loaded core running two codes past its lowest running code with the prescaler, 10 ps steps | 89 s | 89 s |
| lna_ac | deck (srx_lna.toml) | 0.8 s | about 3 s |
| balance | deck (srx_dsc.toml) | 0.7 s | about 3 s |
| transfer | deck (srx_ed.toml) | 1.2 s | about 5 s |
| slicer_trip | deck (srx_slicer.toml) | 29 s | about 2 minutes |
| search | command, no corners |  | 32 s |
| flow | command, no corners |  | 708 s |
| faults | | the LNA capacitor doubled (s11 at every corner), the long count window (tune at every corner), the search that keeps a bit, the short DAC bit with a redrawn and re-extracted core (dnl at every corner, and dnl_core_nominal), the open source (LVS), and each drawn block's slip on its own row | | 1,568 s by the command benches' reports, and the decks |

The command times are each bench's own report (`cpu_s`, the bench's process and the simulators it ran) in the CI run of 01561b9 on this machine (Intel Xeon Processor at 2.0 GHz, eight cores, which the benches shared). The deck times are those of one ngspice run of the same deck at tt from the folders of the CI run of da1eb94, whose decks are the same. `.ci/run` took 3,868 s of wall time and 363.8 CPU-minutes in all (21,829 s of user and system time of every process it waited for, by `time -v`), with pip, pytest, layout, extraction, DRC, LVS, the decks and the faults. The command benches took 313.8 CPU-minutes and those that the faults reran 26.1 more. The longest bench is ook, 112.5 CPU-minutes over the four corners and 31.5 at ff_cold alone, so the two-core bound (sum/2 + longest/2) is 238 minutes. This machine is much slower than the 2.6 GHz Xeon of the earlier CI runs: tune_osc, whose circuit barely changed, took 16 CPU-seconds in the CI run of 6f54446 there and 89 here, so the same benches cost about four to five times as much. The drawn blocks add their units and dummies to every transient of the whole front end (about 211 MOS became 255), and the unit-form slicer alone made a cut of the ook pattern 19% slower. The run therefore exceeds the 180 CPU-minutes allowed, the ook bench the 30 allowed for one bench, and one corner of ook alone the same 30, on this machine; `signoff/pending` lists them with these figures.

The command benches quiet, ook and model each measure the model's parameters and run the search, because benches share no results. The quiet bench measures only the tank, compression and quench tables, which CAL-mode trials read. The bank code is the one whose resonance, with the pair at DAC code 16, lies nearest 2.42 GHz. A kick is a 2 uA, 1 ns differential current pulse into the tank in CAL mode, and a code is quiet when the tank amplitude in the 50 ns from 1 us after the kick stays under 100 mV. The amplitude is half the peak-to-peak differential voltage in that window, because the LNA's current in one coil half puts about 0.9 mV of DC across the tank. The quiet bench kicks the loaded core (core, coil, LNA, buffer, detector and bias, without the phase logic, the quench generator and the slicer, which CAL mode holds still) at the found code and the next, at 20 ps. The OOK run uses the whole front end with trapezoidal integration at 12.5 ps, with the carrier pre-warped to atan(pi f h)/(pi h) so that the discrete tank sees it at its own frequency. At tt, with the same bits, power and delays, the ones' separations were 115.3 to 117.2 mV at 12.5 ps (CI run of 24279fc) against 115.9 to 116.3 mV at 10 ps (CI run of 57b2f01), and 8 ps against 5 ps moved them by -0.16 to +0.14 dB. QCLK first rises 5 ns in, because the operating point is already the quench. The model bench counts BER in chunks of fresh seeds until 100 errors or 100,000 bits at both ends of the final bracket.

The threshold bench draws the decision threshold of bias, detector, replica and slicer under mismatch. Each sample takes the detector's rest offset from an operating point and the slicer's trip from an 8-step bisection of a current that lifts EDO, strobed by srx_phase. The nominal run also repeats the bisection with the lift dying at the quench (the cost of the falling detector) and measures the detector's transfer from a tank tone, which gives the tank amplitude that the threshold takes.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and srx_top |
| layout/ | a layout script for each drawn block, the steps they share, the merge of extracted units, the antenna check and the pictures' script |
| model/ | srx_model.sv, the real-number model of the front end |
| rtl/ | srx_cal.sv, srx_tune.sv with its generated table, and srx_search.sv |
| flow/ | the OpenROAD flow of the calibration logic (configuration, constraints and the bench script) |
| benches/ | the sign-off benches with their post steps and the Python of the command benches (decks, parameter runs, the Verilator harness, measurements), the board around the RF input, the crossings' driver with its configuration, and the BER sweeps |
| benches/blocks/ | block benches used while designing |
| signoff/ | the configurations (the front end and each drawn block), the locked limits and the open items |
| tests/ | tests of the measurement code and the model, the search bench's parameter sets (tests/cases/search/) and the planted faults |
| doc/ | datasheet, design review, crossings, design failures, the plots and their scripts (doc/plots/) |
