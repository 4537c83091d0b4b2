# SRX: 2.4 GHz super-regenerative OOK receiver front end

SRX is a hard IP block for a body-area-network radio on IHP SG13G2. It receives on-off keyed data at 5 Mb/s in the 2.36 to 2.485 GHz band from a 50 ohm antenna, and gives one decided bit per 200 ns quench period on DOUT. It runs from 1.08 to 1.32 V between -40 and 125 C, from a 5 MHz quench clock (QCLK) and a 10 uA bias reference (IREF) that the host supplies. Every block is a transistor-level circuit of sg13_lv devices, cap_cmim and rppd. The only lumped parts are the 3 nH tank coil, for which the kit has no model, and the off-chip gate inductor of the input match.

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

Each period starts with a 100 ns quench (QCLK low), in which the DAC, its pedestal and the ramp are off and the tank dies out. In the high half the ramp charges, and when it crosses the threshold of an inverter in srx_phase (about 50 ns in) the DAC switches on at code D. At the QCLK falling edge the slicer compares the detector with its replica and holds the bit until the next strobe. In CAL mode the DAC stays on at code D and the ramp stays reset, which is how the start-up search tries a code.

## Results

| row | figure | limit | tt | ss_cold | ss_hot | ff_cold | run |
|---|---|---|---|---|---|---|---|
| s11 | worst S11 across 2.36 to 2.485 GHz | at most -8 dB | -15.1 | -16.5 | -15.6 | -15.2 | CI, s11 |
| bank_low | lowest bank frequency (GHz) | at most 2.36 | 2.300 | 2.237 | 2.276 | 2.320 | CI, bank |
| bank_high | highest bank frequency (GHz) | at least 2.485 | 2.572 | 2.518 | 2.570 | 2.565 | CI, bank |
| bank_step | largest step between adjacent codes (MHz) | at most 28 | 21.2 | 22.1 | 23.3 | 18.8 | CI, bank |
| dnl | largest DAC DNL of 30 fixed-seed samples (LSB) | at most 0.5 | 0.163 | | | | CI, dnl |
| dnl_corners | the same seeds at the other corners (LSB) | at most 0.5 | | 0.192 | 0.130 | 0.192 | CI, dnl |
| (search) | bank code / found DAC code | | 8 / 10 | 4 / 6 | 7 / 21 | 8 / 5 | CI, quiet |
| quiet_found | tank 1 us after the kick, found code (mV) | at most 100 | 0.0009 | 60.8 | 0.34 | 0.62 | CI, quiet |
| loud_next | the same, next code (mV) | at least 100 | 100.3 | 118.5 | 121.6 | 106.7 | CI, quiet |
| (kick) | tank 5 to 25 ns after the kick (mV) | | 0.158 | 0.227 | 0.158 | 0.172 | CI, quiet |
| ook_tt, ook | errors in 0 10110010 at -55 dBm | 0 | 0 | 0 | 0 | 0 | CI, ook |
| power | average power over the pattern (mW) | at most 1.8 at tt | 1.107 | 0.778 | 1.024 | 1.280 | CI, ook |
| (agree) | detector one/zero separation, transistors (mV) | | 121.2 | 98.7 | 123.7 | 129.4 | CI, ook |

"CI" is the sign-off run of `.ci/run` on a clean clone (`signoff run signoff/srx.toml`, every row at every corner). Every figure in the table is simulated on the schematic: transistors with junction areas and estimated wire loads. No figure comes from a model or an extracted layout yet, because neither exists. The power row binds at tt only, and the other corners are given for reference. The model rows (agree, sens and the two stretch rows) and the search logic's rows wait for parts that are not built yet. The kick's projection at the tank frequency predicts 0.18 mV, close to what the quiet bench measures. No run needed gear integration, so the kicked amplitudes are all from trapezoidal runs.

![OOK at -55 dBm at tt](doc/ook_tt.png)

The figure shows the detector (EDO), its replica (EDR) and DOUT in the ook bench at tt, with the sent bit above each period. It is drawn by `tools/plot_ook.py` (which needs matplotlib) from the waveforms of the ook bench at tt (schematic).

The limits are the specification's. Items that are not met or not built yet are listed, with their reasons, in `signoff/pending`, which CI prints.

## Setting up and running

Two commands on a fresh machine of this kind (Debian with ngspice, the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` tool installed):

```
make          # OOK demo at the typical corner: finds the bank and DAC codes, sends 0 10110010, prints the sent and decoded bits
make test     # the project's tests, then signoff run on every configuration in signoff/
```

Both install the two Python packages they need (numpy and pytest) from `requirements.txt`. `make demo CORNER=ss_cold` runs the demo at another corner of the specification.

`signoff` is the project's sign-off tool and is needed to run `make test`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Benches

| bench | kind | what it runs | CPU time |
|---|---|---|---|
| s11 | deck and post step | AC of the LNA loaded by the tank, 50 ohm port through Lg, 26 points | 3 s a corner |
| bank | deck and post step | 16 AC sweeps of the tank with the LNA and buffer as loads, DAC at code 16 | 5 s a corner |
| dnl | deck and post step | 32 operating points of the DAC with the running pair as load, one mismatch sample a run | 4 s a sample |
| quiet | command | bank and code AC sweeps, then kicked runs of 1.09 us at 20 ps on the whole front end | 818 s (tt), 1449 s (ss_cold), 1060 s (ss_hot), 1119 s (ff_cold) |
| ook | command | the same search, then 1.85 us of the whole front end at 5 ps | 2669 s (tt), 3213 s (ss_cold), 2884 s (ss_hot), 3081 s (ff_cold) |

The deck times are those of one `signoff sim` run, and the command times are each bench's own report (`cpu_s`) in the CI run, where eight benches share eight cores. The pattern run alone takes 28 minutes of CPU at tt when the machine is otherwise idle, so the ook bench sets the length of a sign-off run. The whole `.ci/run` took 56 minutes on eight cores (`make test`, 3337 s). On a two-core machine the same work would not fit in CI's 120 minutes, which is listed in `signoff/pending`.

The command benches (quiet and ook) find their own codes, because benches share no results. The bank code is the one whose resonance, with the pair at DAC code 16, lies nearest 2.42 GHz. The DAC code comes from an AC estimate of the critical code (the last code whose net differential tank conductance is still positive), checked by kicked transient runs that move one code at a time until a quiet code lies under a loud one. A kick is a 2 uA, 1 ns differential current pulse into the tank in CAL mode, and a code is quiet when the tank amplitude in the 50 ns from 1 us after the kick stays under 100 mV. The amplitude is half the peak-to-peak differential voltage in that window, because the LNA's current in one coil half puts about 0.9 mV of DC across the tank. The OOK run uses trapezoidal integration at 5 ps, and the kicked runs at 20 ps.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and srx_top |
| benches/ | the sign-off benches, their post steps and the board around the RF input |
| benches/blocks/ | block benches used while designing |
| srx/ | measurement, search and deck code of the command benches |
| tools/ | the generator of srx_core's netlist |
| signoff/ | the configuration, the locked limits and the open items |
| tests/ | tests of the measurement code, and planted faults |
| doc/ | design review and design failures |
