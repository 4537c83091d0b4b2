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

All figures are simulated on the schematic (transistors with junction areas and estimated wire loads). No figure comes from a model or an extracted layout yet, because neither exists. The run that made each figure is named in the last column; `signoff` runs name their bench and corner, and block benches are named by their deck.

| row | figure | limit | tt | worst over the corners | run |
|---|---|---|---|---|---|
| s11 | worst S11 across 2.36 to 2.485 GHz | at most -8 dB | -15.1 dB | -15.1 dB | `signoff sim` s11, tt |
| bank_low | lowest bank frequency | at most 2.36 GHz | 2.300 GHz | | `signoff sim` bank, tt |
| bank_high | highest bank frequency | at least 2.485 GHz | 2.572 GHz | | `signoff sim` bank, tt |
| bank_step | largest step between adjacent codes | at most 28 MHz | 21.2 MHz | | `signoff sim` bank, tt |
| dnl | largest DAC DNL, 30 fixed-seed samples | at most 0.5 LSB | 0.163 LSB | | `signoff sim` dnl, tt, 30 samples |
| dnl_corners | the same at ss_cold, ss_hot and ff_cold | at most 0.5 LSB | | 0.192 LSB (ss_cold) | `signoff sim` dnl, 90 samples |
| quiet_found | tank 1 us after the kick at the found code (10) | at most 100 mV | 0.0009 mV | | `signoff sim` quiet, tt |
| loud_next | the same at the next code (11) | at least 100 mV | 100.3 mV | | `signoff sim` quiet, tt |
| ook_tt, ook | errors in 0 10110010 at -55 dBm | 0 | 0 | | `signoff sim` ook, tt |
| power | average power over the pattern, 1.2 V, 27 C | at most 1.8 mW | 1.107 mW | | `signoff sim` ook, tt |
| (agree) | detector one/zero separation, transistors | | 121.2 mV | | `signoff sim` ook, tt |

The worst-case column is filled where a run covered the other corners. The kick puts 0.158 mV on the tank 5 to 25 ns after it (quiet bench, tt), against the 0.18 mV that the kick's projection at the tank frequency predicts. The model rows (agree, sens and the two stretch rows) and the search logic's rows wait for parts that are not built yet.

![OOK at -55 dBm at tt](doc/ook_tt.png)

The figure shows the detector (EDO), its replica (EDR) and DOUT in the ook bench at tt, with the sent bit above each period. It is drawn by `tools/plot_ook.py` from the waveforms of that run (schematic).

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
| quiet | command | bank and code AC sweeps, then kicked runs of 1.09 us at 20 ps on the whole front end | 648 s at tt (2 kicked runs) |
| ook | command | the same search, then 1.85 us of the whole front end at 5 ps | 2154 s at tt (2 kicked runs and the pattern) |

CPU times are each bench's own report (`cpu_s`) or the time of one `signoff sim` run, on this machine. The pattern run alone takes about 28 minutes, so the ook bench sets the length of a sign-off run.

The command benches (quiet and ook) find their own codes, because benches share no results. The bank code is the one whose resonance, with the pair at DAC code 16, lies nearest 2.42 GHz. The DAC code comes from an AC estimate of the critical code (the last code whose net differential tank conductance is still positive), checked by kicked transient runs that move one code at a time until a quiet code lies under a loud one. A kick is a 2 uA, 1 ns differential current pulse into the tank in CAL mode, and a code is quiet when the tank amplitude 1 us later stays under 100 mV. The OOK run uses trapezoidal integration at 5 ps, and the kicked runs at 20 ps.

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
