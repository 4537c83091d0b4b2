# SRX: 2.4 GHz super-regenerative OOK receiver front end

SRX is a hard IP block for a body-area-network radio on IHP SG13G2. It receives on-off keyed data at 5, 3 or 1 Mb/s in the 2.36 to 2.485 GHz band from a 50 ohm antenna, and gives one decided bit per quench period on DOUT. It runs from 1.08 to 1.32 V between -40 and 125 C, from a quench clock (QCLK, at the data rate with a 100 ns high time) and a 10 uA bias reference (IREF) that the host supplies. Every block is a transistor-level circuit of sg13_lv devices, cap_cmim and rppd. The oscillator core (cross-coupled pair, tuning bank and tail DAC) is drawn, and every row simulates it extracted. The only lumped parts are the 3 nH tank coil, for which the kit has no model, and the off-chip gate inductor of the input match.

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
| RFIN | in | RF input, matched to 50 ohm with the off-chip gate inductor |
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

At the QCLK rising edge srx_phase opens the DAC lines (DP and DG[4:0]) and releases RAMP, 1.0 to 2.7 ns after the edge. The DAC starts at its CAL-mode current and stays there, because srx_aqg holds one dummy unit on VBD for every DAC unit. The dummies' drains are high in the quench and are pulled low as the DAC opens, so their gates take back the charge that the DAC's units give to VBD as they leave triode, which otherwise lifted the DAC by 2.6 LSB at tt when it opened. In srx_aqg a 6 uA PMOS from VBA charges RAMP (a 20u x 20u MIM) against a diode matched to the VBD diode, so RAMP climbs and settles at VBD's voltage. The stage's fingers on RAMP have the W/L of 9% of each DAC bit and are 0.35u long. The pedestal's finger is always enabled and the bits' follow D[4:0] through static switches, so the stage's current is a share of I_DAC(D), which tracks the critical current over the corners. Short fingers lose more to velocity saturation where mobility is high, so the share at the strobe is largest at ss_hot, whose LNA and detector are the weakest, and smallest at the cold corners. With a carrier present the oscillation grows past the detector's threshold before the period ends, and without one it stays small.

At the QCLK falling edge SCLK (one inverter of QCLK) rises, the slicer compares the detector with its replica, and the SR latch holds the bit until the next strobe. The DAC and the sawtooth stay on until the hold-off ends (a long PMOS charging a small MIM in srx_phase), 11 to 27 ns after the fall, so the detector stands still while the slicer decides. The LNA then rests until an rppd delay in srx_phase ends, about 60 ns after the fall at tt and 43 to 91 ns over the corners, so its return rings down in the passive tank at least 9 ns before the DAC opens. Its cascode gate (LEN) carries 2 pF, which hold it at AC ground while the LNA runs. In CAL mode the LNA stays on. The user reads DOUT at the next QCLK rising edge.

| block | contents | current at tt |
|---|---|---|
| srx_bias | IREF's diode, the mirrors of VBA, VBD, VBS, VBE and VBL, and their decoupling | IREF and 29.5 uA of lines |
| srx_lna | cascode common source, rppd gate bias, capacitive match, 2 pF on the cascode's gate (LEN) | about 450 uA while LEN is high |
| srx_coil | centre-tapped 3 nH coil, lumped, Q 12 | |
| srx_core | cross-coupled pair, 4-bit MIM bank, switched pedestal and five DAC bits (drawn) | I_DAC(D) from the QCLK rising edge to the end of the hold-off |
| srx_aqg | sawtooth mirror, the stage's fingers into TAIL, and the dummy units on VBD | 6 uA into RAMP, the stage rising to 12% of I_DAC(D) at the strobe, about 75 uA into the dummies in the quench |
| srx_dsc | AC-coupled NMOS pair with mirror load, rppd gate bias | 150 uA of tail and 8 uA of divider, always on |
| srx_ed | weak-inversion follower with C_ED and its replica, rppd gate bias | 4 uA a follower and 5 uA of divider |
| srx_slicer | PMOS-input StrongARM latch and NAND SR latch | dynamic |
| srx_phase | hold-off, LNA rest, RAMP reset, DAC line drivers and SCLK | dynamic |
| srx_presc | MIM taps on the tank, current-mode divide-by-2, mirror-load pair to full swing, three TSPC dividers, FDIV driver | 270 uA while TUNE is high (tuning mode), leakage otherwise |

The currents are the bias currents that the netlists set, except those of srx_aqg's stage and dummies, which come from the quench runs on the extracted core at tt. The datasheet gives the power of each block from one transient.

SRX has no feedback amplifier and no self-biased block. Every bias comes from IREF through mirrors in srx_bias (the sawtooth's diode is fed from VBA too) or from rppd dividers on VDD (the gate biases of srx_dsc and srx_ed), and the LNA's rest and the hold-off are delays of logic gates, so no stability or start-up bench applies.

DOUT is not defined from power-up until the first strobe. The SR latch in srx_slicer is a pair of NAND gates with no reset input, and while SCLK is low both of its inputs are held high, so it keeps whatever state it came up in. The netlist guarantees only that each SCLK rising edge (the QCLK falling edge) sets or resets the latch from the StrongARM's decision, once the supply and the bias lines have settled. Until the start-up search has set D, those decisions are not data either.

## Results

Every figure below is from the CI run of commit 24279fc (`.ci/run` on a clean clone on this machine, an eight-core Intel Xeon at 2.0 GHz, `signoff run` on both configurations). The last column says where each figure comes from. srx_core.toml ended SIGNOFF PASS. srx.toml missed one project row, the band at ff_cold (30.25 MHz against 30, in bold), which `signoff/pending` now lists with its attempts, so it ends SIGNOFF OPEN. Figures in italics miss a stretch row, which gates nothing.

| row | figure | limit | tt | ss_cold | ss_hot | ff_cold | source |
|---|---|---|---|---|---|---|---|
| s11 | worst S11 across 2.36 to 2.485 GHz (dB) | at most -8 | -15.93 | -16.28 | -15.83 | -16.13 | LNA loaded by the extracted core |
| bank_low | lowest bank frequency (GHz) | at most 2.36 | 2.293 | 2.247 | 2.272 | 2.315 | extracted core |
| bank_high | highest bank frequency (GHz) | at least 2.485 | 2.555 | 2.525 | 2.559 | 2.551 | extracted core |
| bank_step | largest step between adjacent codes (MHz) | at most 28 | 20.85 | 22.1 | 22.93 | 18.69 | extracted core |
| dnl, dnl_corners | largest DAC DNL of 30 fixed-seed samples, loaded by the pair (LSB) | at most 0.5 | 0.224 | 0.231 | 0.1715 | 0.2533 | extracted core |
| dnl_core | the same, drawn core alone with its wire resistance (LSB) | at most 0.5 | 0.2273 | 0.2896 | 0.2281 | 0.2641 | extracted core (rc) |
| (search) | bank code / DAC code found by srx_search on the model | | 7 / 11 | 5 / 8 | 6 / 23 | 8 / 7 | model |
| quiet_found | tank 1 us after the kick, found code (mV) | at most 100 | 0.04436 | 8.445e-05 | 42.97 | 1.155e-05 | extracted core |
| loud_next | the same, next code (mV) | at least 100 | 151.7 | 121.2 | 189.8 | 124.5 | extracted core |
| model_next | model against transistors at the next code (%) | -1 to 1 | -0.1422 | 0.164 | 0.4029 | 0.1439 | model and extracted core |
| ook_tt, ook | errors in 0 10110010 at -55 dBm | 0 | 0 | 0 | 0 | 0 | extracted core |
| dout_delay | worst SCLK-to-DOUT delay in the pattern (ns) | at most 50 | 5.327 | 5.978 | 8.954 | 3.655 | extracted core |
| power | average power over the pattern (mW) | at most 1.8 at tt | 1.642 |  |  |  | extracted core |
| agree | model against transistors, detector one/zero separation (dB) | at most 3 | 0.142 | 0.05603 | 0.3193 | 0.3161 | model and extracted core |
| agree_offset | the same with the carrier 10 MHz above or below, the larger (dB) | at most 3 | 0.5855 |  |  |  | model and extracted core |
| lift | DAC's own excess over its CAL current in the window (LSB) | at most 0.25 | -0.06143 | -0.1324 | -0.07162 | 0.1181 | extracted core |
| sawtooth | stage's current at the strobe over I_DAC(D) | 0.0904 to 0.1356 | 0.1186 | 0.09143 | 0.1333 | 0.1044 | extracted core |
| bw | carrier-offset range with a BER below 1e-3 at -55 dBm (MHz) | at most 30 | 28.75 | 19 | 20 | **30.25** | model, noise estimate |
| sens, sens_tt | input power for a BER of 1e-3 (dBm) | at most -60 | -73.39 | -66.38 | -65.89 | -75.47 | model, noise estimate |
| sens_threshold_low, _high | the same, slicer threshold 3 sigma low / high (dBm) | at most -60 | -75.79 / -71.44 | -70.19 / -64.32 | -68.33 / -63.77 | -78.09 / -73.46 | model, noise estimate |
| gain_bottom_one | one at -60 dBm at the bottom of the found interval, over the threshold (mV) | at least 0 | 54.06 | 26.88 | 14.6 | 77.84 | model |
| gain_top_zero | zeros read as ones at the top of the found interval | at most 1e-4 | 0 | 0 | 0 | 0 | model, noise estimate |
| gain_short_window, gain_long_window | the same two cases with the sawtooth of the supply and MIM crossings (mV / BER) | at least 0 / at most 1e-4 | | 29.51 / 0 | 27.86 / 0 | | model |
| sens_stretch | sensitivity (dBm), stretch | at most -65 | -73.39 | -66.38 | -65.89 | -75.47 | model, noise estimate |
| bw_stretch | carrier-offset range with a BER below 1e-3 at -55 dBm (MHz), stretch | at most 15 | *28.75* | *19* | *20* | *30.25* | model, noise estimate |
| threshold | lowest decision threshold of 30 samples (mV) | at least 10.1 | 18.87 | 10.98 | 24.72 | 16.39 | schematic |
| threshold_mean | mean threshold (mV) | 20 to 40 | 29.81 | 22.96 | 35.3 | 27.4 | schematic |
| threshold_spread | sigma over mean | at most 0.25 | 0.143 | 0.183 | 0.121 | 0.154 | schematic |
| decision_fall | threshold moved by the falling detector (mV) | -1 to 1 | 0.045 | 0.0361 | 0.0553 | 0.0392 | schematic |
| (threshold_tank) | tank amplitude at the nominal threshold (mV), stretch | at most 150 | 74.21 | 56.96 | 115.6 | 58.75 | schematic |
| search_bench, search_reset | failed checks of the search bench (14 cases), unknown outputs after reset | 0 | 0 / 0 | | | | model (Verilator), Icarus |
| flow_drc, flow_antenna | routed DRC and antenna violations of srx_search | 0 | 0 / 0 | | | | OpenROAD flow |
| setup, hold | worst slack at the slow and fast Liberty corners, 5% derate (ns) | at least 0 | slow 157.1 / 0.75, fast 158.7 / 0.24 | | | | OpenROAD flow |


"CI" is the sign-off run of `.ci/run` on a clean clone (`signoff run` on `signoff/srx_core.toml` and `signoff/srx.toml`, every row at every corner). "Extracted core" means that srx_core is the extracted layout (capacitance, parallel units merged) and every other block is the schematic with junction areas and estimated wire loads. signoff's own table labels these rows "on the schematic"; the `cells.spice` of each run folder holds the merged extracted core. "Schematic" rows do not contain the core. "Model" means srx_model under Verilator with parameters measured by the same bench at the same corner. Every BER, sensitivity and bandwidth figure is an estimate, because the model's noise comes from `.noise` of the LNA and tank. The power row binds at tt only, and the other corners are given for reference.

![OOK at -55 dBm at tt](doc/ook_tt.png)

The figure shows the detector (EDO), its replica (EDR) and DOUT in the ook bench at tt, with the sent bit above each period. It is drawn by `doc/plots/plot_ook.py` from the waveforms of the ook bench at tt in the CI run of 24279fc (extracted core). The datasheet has the quench, bank, DAC, S11 and BER plots and the power of each block.

## Calibration and bring-up

The host holds srx_cal in reset while the supply and IREF come up, runs QCLK at 5 MHz with a 100 ns high time, sets CH to its channel and raises start. srx_cal then works in two steps and leaves the found codes on B3 to B0 and D4 to D0:

1. Tuning (about 0.82 ms). With CAL and TUNE high, srx_tune takes each bank code in turn, finds the lowest DAC code at which the tank runs (FDIV toggles), and counts FDIV over 64 QCLK periods two codes above it, so one count is 1.25 MHz of tank frequency. A fixed correction for each bank code (`rtl/srx_tune_table.sv`, generated from the tune bench's runs at the four corners) carries that running frequency to the receive frequency, and the bank code nearest CH wins. We tune just past critical because there the swing is small and the running tank lies only a few MHz from its small-signal resonance at every corner, where at a fixed high code the pull was 16 to 50 MHz (datasheet, "Tuning").
2. The start-up search (6 or 7.2 us). `rtl/srx_search.sv` is a five-step binary search clocked by QCLK. A trial sets its code in normal mode, so the quench that follows clears the tank, then switches to CAL mode and takes the verdict five periods, or 1 us, later. On the chip the verdict is DOUT: the slicer, strobed at every QCLK fall, compares the detector of the held tank with its fixed threshold, which stands for 57 to 116 mV of tank over the corners. The search returns the highest quiet code and flags code 0 loud and code 31 quiet.

When done rises, the host sets QCLK to the data rate (5, 3 or 1 MHz, always 100 ns high) and reads DOUT at each QCLK rising edge, one bit per period. The datasheet's "Bring-up" gives the sequence step by step with the power and sensitivity of each mode.

The specification defines a quiet code by the tank against 100 mV, so the sign-off search takes the model's tank as its verdict, and the quiet bench kicks the transistors (2 uA, 1 ns, because devices are silent in transient) at the found code and the next. The model bench runs the search again with the model's slicer as the verdict, its threshold 3 sigma below and above nominal, and holds sensitivity and the gain budget at the code that each finds (rows verdict_*). The tune bench runs srx_cal on the model for 101 channels across the band at every corner, with the model's FDIV from running-tank tables of the loaded core at that corner (row tune).

## Model

`model/srx_model.sv` follows the tank's complex envelope, dA/dt = (-G(I, |A|) A + i_in) / 2C, in a frame that runs at the tank's own resonance. The tail current I follows the quench as measured: the DAC at its CAL-mode current with its own small excess (lift_i) from its opening to the end of the hold-off, plus the sawtooth stage's current (ramp_i). G, C and the resonance follow I along the per-code tables, so the sawtooth detunes the tank as it pushes it (0.6 to 0.9 MHz a code). The model also takes the LNA's current at the carrier's offset from resonance, the kick's projection at the tank frequency, and a seeded noise current with the density of `.noise`. The detector and the slicer follow their measured transfer and threshold. `benches/params.py` measures every parameter at the bench's corner in about 170 to 200 CPU-seconds on this machine: the AC of every code, short driven transients of the loaded core for the compression, one quench transient of the whole front end with a probe in srx_core's VSS pin (the DAC's own current) and one in srx_aqg's TAIL pin (the stage's), the LNA's AC, the detector's transfer, the slicer's threshold with a linear mismatch estimate, and `.noise`. The quiet, ook and model benches each make their own, because benches share no results. The search bench runs on parameter sets in `tests/cases/search/`, written by `benches/search_cases.py` from the parameter files of a named run (the model bench runs of commit 22df635 at the four corners).

The model's selectivity is held to the transistors at tt: the ook bench runs two short transients of the whole front end with the carrier 10 MHz above and below the found code's resonance, where the band's edge lies, and compares the detector's one/zero separation with the noiseless model's on the same bits (row agree_offset).

## The drawn core

![srx_core layout](doc/srx_core_layout.png)

`layout/srx_core.py` draws srx_core from the kit's PCells: the pair interdigitated with dummies at both ends (common centroid), the two gate capacitors, the fixed MIM, the bank's unit MIMs mirrored about the tank axis with each bit's switch on the axis, and the DAC's 41 unit sources (pedestal 10, bits 16, 8, 4, 2, 1) in a common-centroid array of 8 by 6 slots inside a ring of dummies, each unit's source on a 1.2 um VSS rail. OUTP and OUTN run as mirrored TopMetal1 trunks. Every size comes from one table at the top of the script, one line per schematic device. The core measures 80.0 by 163.8 um (13,102 um2), with 0 DRC errors in the kit's deck and an LVS match against `cells/srx_core.sp` (CI). The picture is drawn from the GDS by `layout/plot_layout.py`.

Magic's extraction keeps every drawn unit and dummy (202 MOS). `layout/merge_extracted.py` merges the parallel units into one device with m per set, drops the shorted dummies and shorts the wire resistors while keeping every capacitor (28 MOS, 31 MIM). signoff matches this netlist against the schematic and holds its capacitance, and the front end's benches simulate it. The DC bench of the core alone (dnl_core) uses the full resistance and capacitance extraction instead, because only resistance can move a DC sweep.

## Setting up and running

Two commands on a fresh machine of this kind (Debian with ngspice, Verilator, Icarus Verilog, Yosys, OpenROAD with its flow scripts at `$FLOW_HOME`, KLayout's Python module at `/opt/eda/bin/python3`, the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` tool installed):

```
make          # OOK demo at the typical corner: measures the model's parameters, runs the search, sends 0 10110010, prints the sent and decoded bits
make test     # the project's tests, the core's layout and extraction, then signoff run on both configurations in signoff/
```

Both install the Python packages they need (numpy, pytest and matplotlib) from `requirements.txt`, and `.ci/run` installs Verilator and Icarus Verilog from Debian where they are missing. The demo prints each step as it starts (the model's parameters from block runs, the search, the pattern on the whole front end, the noiseless model, and at tt the two offset transients) and then its figures. It simulates the drawn core extracted once `make extracted` has left its netlist, as the sign-off run does, and the schematic core before that, and it says which. At commit d1021a9, with the extracted core, `make` took 331 s of wall time and 329 CPU-seconds on one core of this machine (an Intel Xeon at 2.6 GHz). `make demo CORNER=ss_cold` runs the demo at another corner of the specification. `make layout` writes `build/layout/srx_core.gds`, `make extracted` the merged extracted netlist, `make crossings` runs the block benches at the crossings of the ranges (`doc/crossings.rst`), `make ber` sweeps the model's BER against power and carrier offset at the four corners (`doc/ber.png`), `make power BANK=.. CODE=.. CARRIER=..` gives the supply power of each block at tt from one transient, `make modes` runs a short pattern at 1 and 3 Mb/s on the whole front end at tt with the power of each block (datasheet, "Lower data rates"), and `make datasheet RUN='...' RUN_DIR=...` draws the datasheet's plots and table from a finished sign-off run. Without PDK_ROOT the benches and `make` take `/opt/pdk`, as `.ci/run` does, and a missing kit ends them with one line that names it.

`signoff` is the project's sign-off tool and is needed to run `make test`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Benches

| bench | kind | what it runs | CPU a corner | CPU in all |
|---|---|---|---|---|
| s11 | deck and post step | AC of the LNA loaded by the tank, 50 ohm port through Lg, 26 points | 4.5 s | about 18 s |
| bank | deck and post step | 16 AC sweeps of the tank with the LNA and buffer as loads, DAC at code 16 | 6.6 s | about 26 s |
| dnl | deck and post step | one DC sweep of the 32 codes with the running pair as load, one mismatch sample a run, 30 samples | 45 s | about 180 s |
| dnl_core | deck and post step | the same on the drawn core alone, rc extracted, and a nominal run at tt | 115 s | about 460 s |
| threshold | command | operating point and slicer bisection a sample, 30 samples; the nominal run adds the falling detector and the detector's transfer | about 310 s | 1254 s |
| quiet | command | the model's tank, compression and quench tables and the search, then two kicked runs of 1.08 us at 20 ps on the loaded core | 353 to 371 s | 1458 s |
| ook | command | the model's parameters and search, then 1.81 us of the whole front end at 12.5 ps and the noiseless model on the same pattern; at tt also the two offset transients of 306 ns | 860 to 864 s, 1107 s at tt | 3695 s |
| model | command | the model's parameters and search, then the BER searches of sens, the threshold cases, bandwidth and the gain-budget cases, and at 1 and 3 Mb/s a quench run at the mode's QCLK and a short BER bracket | 305 to 325 s | 1258 s |
| search | command, no corners | Verilator bench of srx_search around srx_model on 14 parameter sets, and the Icarus reset test | | 22 s |
| flow | command, no corners | the stock OpenROAD flow of srx_search for ihp-sg13g2, slow and fast corners | | 184 s |
| presc | command | srx_presc alone from a 275 ohm a side source: frequency grid at 520 mV, amplitude grid at 2.82 GHz, TUNE low | 35 to 52 s | about 180 s |
| tune_osc | command, tt only | AC of bank code 7 at its 32 codes, then 250 ns of the loaded core running at code 28 with the prescaler, 5 ps steps | 33 s at tt | 33 s |
| faults | | the LNA capacitor (model at tt, 301 s), the search that keeps a bit (23 s), the short DAC bit with a redrawn and re-extracted core (dnl at every corner, and dnl_core_nominal), and the open source (LVS) | | about 10 minutes |

The command times are each bench's own report (`cpu_s`) in the CI run of 24279fc on this machine (Intel Xeon Processor at 2.0 GHz, eight cores, which the benches shared). The 1 and 3 Mb/s parts of the model bench came later and add 40 to 46 CPU-seconds a corner (`cpu_3mbps_s` plus `cpu_1mbps_s` in hand runs of 7f904b1 with `signoff sim`, Intel Xeon Processor at 2.60 GHz), against 209 to 242 s for the whole bench on that machine. The deck times are those of one `signoff sim` run of the same bench at tt on the same machine, and the corners are taken to cost the same. The two layout faults print no CPU figure, and the one short-bit fault reruns dnl at four corners (about 3 minutes by the deck time) besides its build. The benches and faults sum to about 151 CPU-minutes, and pytest, the layout, the extraction, DRC and LVS add about 3, so a whole `make test` comes to about 154 CPU-minutes, within the 180 allowed and near the 150 aimed at. That run stopped on the open band row before `.ci/run` printed its own CPU total, which the next CI run prints. The longest bench at one corner is ook at tt, 18.5 CPU-minutes, under the 30 allowed. On a two-core machine the run can end as late as W/2 + L/2 = 154/2 + 18.5/2, about 86 minutes. On this machine's eight cores the whole `.ci/run` took about 31 minutes. The commit 475b54f, before this quench, took 224 CPU-minutes in a run on a 2.0 GHz Xeon of eight cores, and the pattern run's step of 12.5 ps with the pre-warped carrier, the shorter start of the pattern, the CAL-mode loaded core without the quench generator and the quiet bench's smaller parameter set win that back.

The command benches quiet, ook and model each measure the model's parameters and run the search, because benches share no results. The quiet bench measures only the tank, compression and quench tables, which CAL-mode trials read. The bank code is the one whose resonance, with the pair at DAC code 16, lies nearest 2.42 GHz. A kick is a 2 uA, 1 ns differential current pulse into the tank in CAL mode, and a code is quiet when the tank amplitude in the 50 ns from 1 us after the kick stays under 100 mV. The amplitude is half the peak-to-peak differential voltage in that window, because the LNA's current in one coil half puts about 0.9 mV of DC across the tank. The quiet bench kicks the loaded core (core, coil, LNA, buffer, detector and bias, without the phase logic, the quench generator and the slicer, which CAL mode holds still) at the found code and the next, at 20 ps. The OOK run uses the whole front end with trapezoidal integration at 12.5 ps, with the carrier pre-warped to atan(pi f h)/(pi h) so that the discrete tank sees it at its own frequency. At tt, with the same bits, power and delays, the ones' separations were 115.3 to 117.2 mV at 12.5 ps (CI run of 24279fc) against 115.9 to 116.3 mV at 10 ps (CI run of 57b2f01), and 8 ps against 5 ps moved them by -0.16 to +0.14 dB. QCLK first rises 5 ns in, because the operating point is already the quench. The model bench counts BER in chunks of fresh seeds until 100 errors or 100,000 bits at both ends of the final bracket.

The threshold bench draws the decision threshold of bias, detector, replica and slicer under mismatch. Each sample takes the detector's rest offset from an operating point and the slicer's trip from an 8-step bisection of a current that lifts EDO, strobed by srx_phase. The nominal run also repeats the bisection with the lift dying at the quench (the cost of the falling detector) and measures the detector's transfer from a tank tone, which gives the tank amplitude that the threshold takes.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and srx_top |
| layout/ | the layout script of srx_core, the merge of its extracted units and the picture's script |
| model/ | srx_model.sv, the real-number model of the front end |
| rtl/ | srx_search.sv, the start-up search |
| flow/ | the OpenROAD flow of the search (configuration, constraints and the bench script) |
| benches/ | the sign-off benches with their post steps and the Python of the command benches (decks, parameter runs, the Verilator harness, measurements), the board around the RF input, the crossings' driver with its configuration, and the BER sweeps |
| benches/blocks/ | block benches used while designing |
| signoff/ | the configurations, the locked limits and the open items |
| tests/ | tests of the measurement code and the model, the search bench's parameter sets (tests/cases/search/) and the planted faults |
| doc/ | datasheet, design review, crossings, design failures, the plots and their scripts (doc/plots/) |
