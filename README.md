# SRX: 2.4 GHz super-regenerative OOK receiver front end

SRX is a hard IP block for a body-area-network radio on IHP SG13G2. It receives on-off keyed data at 5 Mb/s in the 2.36 to 2.485 GHz band from a 50 ohm antenna, and gives one decided bit per 200 ns quench period on DOUT. It runs from 1.08 to 1.32 V between -40 and 125 C, from a 5 MHz quench clock (QCLK) and a 10 uA bias reference (IREF) that the host supplies. Every block is a transistor-level circuit of sg13_lv devices, cap_cmim and rppd. The oscillator core (cross-coupled pair, tuning bank and tail DAC) is drawn, and every row simulates it extracted. The only lumped parts are the 3 nH tank coil, for which the kit has no model, and the off-chip gate inductor of the input match.

The technique is the combined digital and analog quench of the reference design ("A 500 uW 5Mbps ULP Super-regenerative RF Front-End", Vidojkovic et al., Sections II and III.D). A 5-bit current DAC parks an NMOS cross-coupled LC oscillator near its critical current, and once per bit a sawtooth ramp, turned into current by a small transconductor, rides on top of it and pushes the oscillator through. A carrier makes the oscillation grow past the detector threshold before the strobe, and without one it stays small.

## Block diagram

```
   50 ohm   Lg (off-chip)               CT = VDD
  RF --||--UUU-- RFIN --> srx_lna --> OUTP ==[ srx_coil ]== OUTN --> srx_dsc --> RFO --> srx_ed --> EDO --+
                                        |                    |                                  +-> EDR --+
                                        +==[ srx_core: pair, bank B[3:0], DAC DP, DG[4:0] ]==+            v
                                                      TAIL <-- srx_aqg <-- ramp              srx_slicer --> DOUT
  QCLK, CAL, D[4:0] --> srx_phase --> DP, DG[4:0], ramp reset, SCLK -----------------------------> SCLK
  IREF --> srx_bias --> VBL, VBD, VBA, VBS, VBE (to every block)
```

Each period starts with a quench (QCLK low), in which the DAC, its pedestal and the ramp are off and the tank dies out. In the high half the ramp charges, and when it crosses the threshold of an inverter in srx_phase (about 50 ns in) the DAC switches on at code D. At the QCLK falling edge SCLK rises and the slicer compares the detector with its replica, and the SR latch holds the bit until the next strobe. The DAC and the ramp stay on for another 9 to 24 ns (a long PMOS charging a small MIM in srx_phase), so the detector stands still while the slicer decides. The user reads DOUT at the next QCLK rising edge. In CAL mode the DAC stays on at code D and the ramp stays reset, which is how the start-up search tries a code.

## Results

Every figure below is from the CI run of commit 0cd118e (`.ci/run` on a clean clone, `signoff run` on both configurations).

| row | figure | limit | tt | ss_cold | ss_hot | ff_cold | netlist |
|---|---|---|---|---|---|---|---|
| s11 | worst S11 across 2.36 to 2.485 GHz (dB) | at most -8 | -15.7 | -16.4 | -15.7 | -15.9 | extracted core |
| bank_low | lowest bank frequency (GHz) | at most 2.36 | 2.293 | 2.247 | 2.272 | 2.315 | extracted core |
| bank_high | highest bank frequency (GHz) | at least 2.485 | 2.555 | 2.525 | 2.559 | 2.551 | extracted core |
| bank_step | largest step between adjacent codes (MHz) | at most 28 | 20.9 | 22.1 | 22.9 | 18.7 | extracted core |
| dnl, dnl_corners | largest DAC DNL of 30 fixed-seed samples, loaded by the pair (LSB) | at most 0.5 | 0.224 | 0.231 | 0.172 | 0.253 | extracted core |
| dnl_core | the same, drawn core alone with its wire resistance (LSB) | at most 0.5 | 0.227 | 0.290 | 0.228 | 0.264 | extracted core (rc) |
| (search) | bank code / found DAC code | | 7 / 11 | 5 / 8 | 6 / 23 | 8 / 7 | extracted core |
| quiet_found | tank 1 us after the kick, found code (mV) | at most 100 | 0.010 | 0.0001 | 13.9 | 0.0002 | extracted core |
| loud_next | the same, next code (mV) | at least 100 | 146.2 | 114.9 | 183.7 | 117.9 | extracted core |
| (conductance) | AC net conductance, found / next code (uS) | | 7.4 / -48.9 | 25.7 / -36.6 | -13.5 / -38.8 | 33.3 / -38.5 | extracted core |
| ook_tt, ook | errors in 0 10110010 at -55 dBm | 0 | 0 | 0 | 0 | 0 | extracted core |
| dout_delay | worst SCLK-to-DOUT delay in the pattern (ns) | at most 50 | 4.46 | 5.19 | 6.76 | 3.16 | extracted core |
| power | average power over the pattern (mW) | at most 1.8 at tt | 1.392 | 1.018 | 1.393 | 1.566 | extracted core |
| (agree) | detector one/zero separation, transistors (mV) | | 168.2 | 119.6 | 103.0 | 200.7 | extracted core |
| threshold | lowest decision threshold of 30 samples (mV) | at least 10.1 | 13.2 | **5.39** | 15.9 | 12.5 | schematic |
| threshold_mean | mean threshold (mV) | 20 to 40 | 31.0 | 23.7 | 35.8 | 29.0 | schematic |
| threshold_spread | sigma over mean | at most 0.25 | 0.206 | **0.272** | 0.193 | 0.212 | schematic |
| decision_fall | threshold moved by the falling detector (mV) | -1 to 1 | 0.048 | 0.039 | 0.058 | 0.042 | schematic |
| (threshold_tank) | tank amplitude at the nominal threshold (mV) | | 57.9 | 45.1 | 84.4 | 48.1 | schematic |

The two figures in bold miss their project rows and are listed in `signoff/pending`. Both faults of each configuration were caught in the same run: the DAC bit one unit short (dnl and dnl_core_nominal fail, LVS still matches) and a DAC unit's source left open in the layout script (LVS fails).

"CI" is the sign-off run of `.ci/run` on a clean clone (`signoff run` on `signoff/srx_core.toml` and `signoff/srx.toml`, every row at every corner). "Extracted" means that srx_core is the extracted layout (capacitance, parallel units merged) and every other block is the schematic with junction areas and estimated wire loads. "Schematic" rows do not contain the core. No figure comes from a model yet, because the model is not built. The power row binds at tt only, and the other corners are given for reference. Rows that are not met, and the parts of the specification that are not built yet (the model, the search logic, its flow and the datasheet), are listed with their reasons in `signoff/pending`, which CI prints.

![OOK at -55 dBm at tt](doc/ook_tt.png)

The figure shows the detector (EDO), its replica (EDR) and DOUT in the ook bench at tt, with the sent bit above each period. It is drawn by `doc/plots/plot_ook.py` (which needs matplotlib) from the waveforms of the ook bench at tt in the CI run (extracted core).

## The drawn core

![srx_core layout](doc/srx_core_layout.png)

`layout/srx_core.py` draws srx_core from the kit's PCells: the pair interdigitated with dummies at both ends (common centroid), the two gate capacitors, the fixed MIM, the bank's unit MIMs mirrored about the tank axis with each bit's switch on the axis, and the DAC's 41 unit sources (pedestal 10, bits 16, 8, 4, 2, 1) in a common-centroid array of 8 by 6 slots inside a ring of dummies, each unit's source on a 1.2 um VSS rail. OUTP and OUTN run as mirrored TopMetal1 trunks. Every size comes from one table at the top of the script, one line per schematic device. The core measures 80.0 by 163.8 um (13,102 um2), with 0 DRC errors in the kit's deck and an LVS match against `cells/srx_core.sp` (CI). The picture is drawn from the GDS by `layout/plot_layout.py`.

Magic's extraction keeps every drawn unit and dummy (202 MOS). `layout/merge_extracted.py` merges the parallel units into one device with m per set, drops the shorted dummies and shorts the wire resistors while keeping every capacitor (28 MOS, 31 MIM). signoff matches this netlist against the schematic and holds its capacitance, and the front end's benches simulate it. The DC bench of the core alone (dnl_core) uses the full resistance and capacitance extraction instead, because only resistance can move a DC sweep.

## Setting up and running

Two commands on a fresh machine of this kind (Debian with ngspice, KLayout's Python module at `/opt/eda/bin/python3`, the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` tool installed):

```
make          # OOK demo at the typical corner: finds the bank and DAC codes, sends 0 10110010, prints the sent and decoded bits
make test     # the project's tests, the core's layout and extraction, then signoff run on both configurations in signoff/
```

Both install the two Python packages they need (numpy and pytest) from `requirements.txt`. `make demo CORNER=ss_cold` runs the demo at another corner of the specification (on the schematic core). `make layout` writes `build/layout/srx_core.gds`, `make extracted` the merged extracted netlist, and `make crossings` runs the block benches at the crossings of the ranges (`doc/crossings.rst`).

`signoff` is the project's sign-off tool and is needed to run `make test`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Benches

| bench | kind | what it runs | CPU a corner | CPU in all |
|---|---|---|---|---|
| s11 | deck and post step | AC of the LNA loaded by the tank, 50 ohm port through Lg, 26 points | 3 s | 13 s |
| bank | deck and post step | 16 AC sweeps of the tank with the LNA and buffer as loads, DAC at code 16 | 5 s | 18 s |
| dnl | deck and post step | one DC sweep of the 32 codes with the running pair as load, one mismatch sample a run, 30 samples | 31 s | 124 s |
| dnl_core | deck and post step | the same on the drawn core alone, rc extracted, and a nominal run at tt | 84 s | 330 s |
| threshold | command | operating point and slicer bisection a sample, 30 samples; the nominal run adds the falling detector and the detector's transfer | 228 to 300 s | 1093 s |
| quiet | command | bank and code AC sweeps, then two kicked runs of 1.08 us at 20 ps on the whole front end | 337 to 352 s | 1380 s |
| ook | command | the same search, then 1.905 us of the whole front end at 5 ps | 1271 to 1291 s | 5127 s |
| faults | | the short DAC bit (dnl at tt, dnl_core_nominal) with a redrawn and re-extracted core, and the open source (LVS) | | about 60 s |

The command times are each bench's own report (`cpu_s`) in the CI run, where the benches shared eight cores. The deck times are those of one `signoff sim` run of the same bench at tt. The benches sum to about 8,150 s, or 136 CPU-minutes, and the whole `make test` (pytest, layout, extraction, DRC, LVS and both sign-off runs) used 136.7 CPU-minutes in the CI run, within the 180 allowed. The longest bench at one corner is ook at 21.5 CPU-minutes, under the 30 allowed. On a two-core machine the run can end as late as W/2 + L/2 = 136.7/2 + 21.5/2, about 79 minutes. On this machine's eight cores `make test` took 1386 s (23 minutes).

The command benches (quiet and ook) find their own codes, because benches share no results. The bank code is the one whose resonance, with the pair at DAC code 16, lies nearest 2.42 GHz. The DAC code comes from the AC net conductance of every code: the kick's projection at the tank frequency (about 0.16 mV) grows or decays at G_net/2C, and the highest code predicted to stay under 100 mV at 1 us is tried first with a kicked transient run, then its neighbours one code at a time until a quiet code lies under a loud one. Two kicked runs sufficed at every corner. A kick is a 2 uA, 1 ns differential current pulse into the tank in CAL mode, and a code is quiet when the tank amplitude in the 50 ns from 1 us after the kick stays under 100 mV. The amplitude is half the peak-to-peak differential voltage in that window, because the LNA's current in one coil half puts about 0.9 mV of DC across the tank. The OOK run uses trapezoidal integration at 5 ps, and the kicked runs at 20 ps.

The threshold bench draws the decision threshold of bias, detector, replica and slicer under mismatch. Each sample takes the detector's rest offset from an operating point and the slicer's trip from an 8-step bisection of a current that lifts EDO, strobed by srx_phase. The nominal run also repeats the bisection with the lift dying at the quench (the cost of the falling detector) and measures the detector's transfer from a tank tone, which gives the tank amplitude that the threshold takes.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and srx_top |
| layout/ | the layout script of srx_core, the merge of its extracted units and the picture's script |
| benches/ | the sign-off benches with their post steps and the Python of the command benches (decks, search, measurements), the board around the RF input, and the crossings' driver with its configuration |
| benches/blocks/ | block benches used while designing |
| signoff/ | the configurations, the locked limits and the open items |
| tests/ | tests of the measurement code, and planted faults |
| doc/ | design review, crossings, design failures, the plots and their scripts (doc/plots/) |
