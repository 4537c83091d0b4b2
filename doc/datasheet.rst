SRX datasheet
=============

SRX is a super-regenerative on-off-keying receiver front end for one 2.4 GHz body-area-network channel,
hard IP on IHP SG13G2. It takes the antenna's signal from 50 ohm through an off-chip gate inductor and
gives one decided bit per quench period on DOUT, at 5, 3 or 1 Mb/s. Every block is a transistor-level
circuit of sg13_lv devices, cap_cmim and rppd. The oscillator core (cross-coupled pair, tuning bank and tail
DAC) and the signal path (LNA, buffer, detector and slicer) are drawn, and every row simulates them
extracted. SRX calibrates itself after power-up: the calibration
logic in SystemVerilog (srx_cal) tunes the bank to the channel with a transistor prescaler (srx_presc) and a
counter (srx_tune), then sets the DAC code with a start-up search (srx_search) whose verdict is the slicer's.

How it works
------------

An LNA injects the antenna signal as a current into an NMOS cross-coupled LC oscillator. Each period
starts with a quench and ends with the strobe:

.. list-table::
   :header-rows: 1
   :widths: 13 17 24 16 30

   * - phase
     - QCLK
     - tail current
     - LNA
     - what it does
   * - quench
     - low, from the end of the hold-off
     - none: DAC, pedestal and sawtooth off, RAMP held at VSS
     - off until about 60 ns after the fall, then on
     - the tank dies out, and the LNA's return rings down in the passive tank
   * - Q-enhancement
     - high, from the rising edge
     - the DAC at code D at its CAL-mode current
     - on
     - the tank, within about one LSB below critical, integrates the carrier with a high Q
   * - regeneration
     - high, from about 25 ns (tt and hot) to 45 ns (ss_cold) in
     - the DAC plus the stage's current, rising through critical
     - on
     - a carrier grows past the detector's threshold, and without one the tank stays small
   * - strobe
     - falling edge, then the hold-off
     - unchanged until the hold-off ends
     - on
     - the slicer decides on a detector that stands still
   * - CAL = 1
     - any
     - the DAC at code D, RAMP held at VSS
     - on
     - the start-up search's trials

At the QCLK rising edge srx_phase opens the DAC lines (DP and DG[4:0]) and releases RAMP, 1.0 to 2.7 ns
after the edge. The DAC starts at its CAL-mode current and stays there, because srx_aqg holds one dummy
unit on VBD for every DAC unit. The dummies' drains are high in the quench and are pulled low as the DAC
opens, so their gates take back the charge that the DAC's units give to VBD as they leave triode, which
otherwise lifted the DAC by 2.6 LSB at tt when it opened. In srx_aqg a 6 uA PMOS from VBA charges RAMP
(a 20u x 20u MIM) against a diode matched to the VBD diode, so RAMP climbs and settles at VBD's voltage.
The stage's fingers on RAMP have the W/L of 9% of each DAC bit and are 0.35u long. The pedestal's finger is
always enabled and the bits' follow D[4:0] through static switches, so the stage's current is a share of
I_DAC(D), which tracks the critical current over the corners. Short fingers lose more to velocity
saturation where mobility is high, so the share at the strobe is largest at ss_hot, whose LNA and
detector are the weakest, and smallest at the cold corners. With a carrier present the oscillation grows
past the detector's threshold before the period ends, and without one it stays small.

At the QCLK falling edge SCLK (one inverter of QCLK) rises, the StrongARM slicer compares the envelope
detector with its replica, and an SR latch holds the bit until the next strobe. The DAC and the sawtooth
stay on until the hold-off ends, 11 to 27 ns after the fall, so the detector stands still while the
slicer decides. The LNA then rests until an rppd delay in srx_phase ends, about 60 ns after the fall at tt
and 43 to 91 ns over the corners, so its return rings down in the passive tank at least 9 ns before the
DAC opens. Its cascode gate (LEN) carries 2 pF, which hold it at AC ground while the LNA runs. In CAL mode
the LNA stays on. The data's user reads DOUT at the next QCLK rising edge.

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - block
     - contents
     - current at tt
   * - srx_bias
     - IREF's diode, the mirrors of VBA, VBD, VBS, VBE and VBL, and their decoupling
     - IREF and 29.5 uA of lines
   * - srx_lna
     - cascode common source, rppd gate bias, capacitive match, 2 pF on the cascode's gate (LEN)
     - about 450 uA while LEN is high
   * - srx_coil
     - centre-tapped 3 nH coil, lumped, Q 12
     -
   * - srx_core
     - cross-coupled pair, 4-bit MIM bank, switched pedestal and five DAC bits (drawn)
     - I_DAC(D) from the QCLK rising edge to the end of the hold-off
   * - srx_aqg
     - sawtooth mirror, the stage's fingers into TAIL, and the dummy units on VBD
     - 6 uA into RAMP, the stage rising to 12% of I_DAC(D) at the strobe, about 75 uA into the dummies in the quench
   * - srx_dsc
     - AC-coupled NMOS pair with mirror load, rppd gate bias
     - 150 uA of tail and 8 uA of divider, always on
   * - srx_ed
     - weak-inversion follower with C_ED and its replica, rppd gate bias
     - 3 uA a follower and 5 uA of divider
   * - srx_slicer
     - PMOS-input StrongARM latch and NAND SR latch
     - dynamic
   * - srx_phase
     - hold-off, LNA rest, RAMP reset, DAC line drivers and SCLK
     - dynamic

The currents are the bias currents that the netlists set, except those of srx_aqg's stage and dummies,
which come from the quench runs on the extracted core at tt. The power of each block from one transient
is given under "Power".

SRX has no feedback amplifier and no self-biased block. Every bias comes from IREF through mirrors in
srx_bias (the sawtooth's diode is fed from VBA too) or from rppd dividers on VDD (the gate biases of
srx_dsc and srx_ed), and the LNA's rest and the hold-off are delays of logic gates, so no stability or
start-up bench applies.

DOUT is not defined from power-up until the first strobe. The SR latch in srx_slicer is a pair of NAND
gates with no reset input, and while SCLK is low both of its inputs are held high, so it keeps whatever
state it came up in. The netlist guarantees only that each SCLK rising edge (the QCLK falling edge) sets
or resets the latch from the StrongARM's decision, once the supply and the bias lines have settled.
Until the start-up search has set D, those decisions are not data either.

The technique is the combined digital and analog quench of "A 500 uW 5Mbps ULP Super-regenerative RF
Front-End" (Vidojkovic et al., Sections II and III.D).

.. code-block:: none

      50 ohm   Lg (off-chip)               CT = VDD
     RF --||--UUU-- RFIN --> srx_lna --> OUTP ==[ srx_coil ]== OUTN --> srx_dsc --> RFO --> srx_ed --> EDO --+
                              ^ LEN        |                    |                                  +-> EDR --+
                              |            +==[ srx_core: pair, bank B[3:0], DAC DP, DG[4:0] ]==+            v
                              |                TAIL <-- srx_aqg <-- RAMP, DP, D[4:0], VBD       srx_slicer --> DOUT
     QCLK, CAL, D[4:0] --> srx_phase --> LEN, DP, DG[4:0], RAMP reset, SCLK ----------------------> SCLK
     IREF --> srx_bias --> VBL, VBD, VBA, VBS, VBE (to every block)

     QCLK, start, loud --> srx_search --> CAL, D[4:0], kick, done, code0_loud, top_quiet

Pins
----

.. list-table:: srx_top
   :header-rows: 1

   * - pin
     - direction
     - function
   * - RFIN
     - in
     - RF input, matched to 50 ohm with an off-chip 13.5 nH gate inductor (Q 40) in the quench; with the
       tank at its park the input turns active at the tank's resonance (row s11_park, unmet)
   * - QCLK
     - in
     - quench clock at the data rate (1, 3 or 5 MHz), high for 100 ns at the end of each bit period, 5 MHz
       during the start-up search
   * - IREF
     - in
     - 10 uA bias reference into the chip
   * - CAL
     - in
     - 1 holds the DAC on at code D and the ramp reset (the search's trials), 0 for receiving
   * - B3 to B0
     - in
     - tuning bank code, from srx_cal's tuning (the code whose receive frequency lies nearest CH)
   * - D4 to D0
     - in
     - DAC code, from srx_cal (the tuning codes, then the search's trials, then the found code)
   * - DOUT
     - out
     - decided bit, valid from the QCLK rising edge after its strobe
   * - TUNE
     - in
     - 1 runs the prescaler (the tuning mode, with CAL = 1), 0 leaves it at leakage with FDIV low
   * - FDIV
     - out
     - tank frequency divided by 16, full swing, for standard-cell counters
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V

.. list-table:: srx_search
   :header-rows: 1

   * - pin
     - direction
     - function
   * - qclk, rst_n
     - in
     - quench clock (rising edge) and asynchronous reset, active low
   * - start
     - in
     - a search starts at the first rising edge with start high; start must fall before the next
   * - loud
     - in
     - the trial's verdict: DOUT in CAL mode on the chip (srx_cal), the model's tank against 100 mV or its
       slicer in the benches
   * - cal, code[4:0]
     - out
     - drive CAL and D4 to D0
   * - kick
     - out
     - high for one period from the edge at which the 2 uA, 1 ns kick is due
   * - busy, done
     - out
     - search running, and code found (held until the next start)
   * - code0_loud, top_quiet
     - out
     - statuses: code 0 was loud, or code 31 was quiet; the code is then unusable

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - range
   * - supply
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 125 C
   * - channel
     - 2.36 to 2.485 GHz, 16 bank codes
   * - data rate
     - 1, 3 or 5 Mb/s, one bit per QCLK period
   * - RF source
     - 50 ohm, off-chip gate inductor 13.5 nH with Q 40

The sign-off corners are tt (1.2 V, 27 C), ss_cold (ss with wcs passives, 1.08 V, -40 C), ss_hot (ss with
wcs passives, 1.08 V, 125 C) and ff_cold (ff with bcs passives, 1.32 V, -40 C). The block benches also run
at the crossings of the ranges (``doc/crossings.rst``).

Bring-up
--------

SRX calibrates itself after power-up, in two steps run by srx_cal with QCLK at 5 MHz: the bank tuning,
then the start-up search. The host then sets QCLK to the data rate and reads one bit per period.

1. Apply VDD and IREF, hold srx_cal in reset (rst_n low) and run QCLK at 5 MHz with a 100 ns high time.
   CAL and TUNE are low, so the front end is in normal mode with the prescaler off.
2. Release rst_n, set CH to the channel in units of 1.25 MHz (2.42 GHz is 1936), and raise start for at
   least one QCLK rising edge.
3. srx_cal tunes (TUNE and CAL high, about 819 us, see "Tuning"): for each bank code it finds the lowest DAC
   code at which the tank runs, counts FDIV two codes above, and keeps the bank code whose corrected
   frequency lies nearest CH.
4. srx_cal then searches the DAC code at that bank code (30 or 36 periods, 6 or 7.2 us), with DOUT as the
   verdict of each kicked trial (see "Start-up search"). On the chip the trials start from the tank's own
   noise, and the kick output stays open.
5. When done rises, B3 to B0 and D4 to D0 hold the found codes and CAL and TUNE are low. A raised no_fdiv,
   code0_loud or top_quiet means that the codes are unusable and the calibration should be repeated.
6. Switch QCLK to the data rate, keeping the 100 ns high time. Each bit period ends with a QCLK falling
   edge, at which the slicer decides, and DOUT holds that bit from the next QCLK rising edge. The first
   period after done is already a received bit.

The codes hold at every rate, because the active part of the quench is the same. The whole calibration
takes about 826 us (4131 periods) at tt, ss_cold and ff_cold and 717 us at ss_hot in the tune bench, where
the bank codes that run at no usable code skip their count. While it tunes, the tank runs continuously just past
critical with the prescaler on, so the calibration draws more than receiving.

.. list-table:: Modes (power: whole front end at tt, extracted core, the ook bench in the CI run of 6f54446
   at 5 Mb/s and ``make modes`` at commit 294787c at 3 and 1 Mb/s; sensitivity: model, noise estimate, worst
   corner of the CI run of 6f54446)
   :header-rows: 1

   * - data rate
     - QCLK
     - QCLK high
     - power at tt (mW)
     - sensitivity (dBm)
   * - 5 Mb/s
     - 5 MHz
     - 100 ns
     - 1.642
     - -65.64 (ss_hot)
   * - 3 Mb/s
     - 3 MHz
     - 100 ns
     - 1.382
     - -65.14 (ss_hot)
   * - 1 Mb/s
     - 1 MHz
     - 100 ns
     - 1.122
     - -65.33 (ss_hot)
   * - calibration
     - 5 MHz
     - 100 ns
     -
     -

Power
-----

The table gives the supply power of each block at tt from one transient of the whole front end, a zero
and then a one at -55 dBm at the found code (bank 7, code 11, carrier 2.42458 GHz), averaged over those two
periods (``make power``, extracted core, commit 24279fc). Each block's supply, or the pin that carries its
share of the tank current, has its own probe, and the blocks add up to the supply within 1%.

.. list-table::
   :header-rows: 1

   * - block
     - power (mW)
     - what draws it
   * - srx_core
     - 0.768
     - the DAC at code 11 from the QCLK rise to the end of the hold-off
   * - srx_lna
     - 0.422
     - 450 uA while LEN is high, resting from the end of the hold-off to about 60 ns after the QCLK fall
   * - srx_dsc
     - 0.254
     - the buffer's tail and gate divider, always on
   * - srx_aqg, sawtooth and balance
     - 0.060
     - the sawtooth's 6 uA and the dummy units on VBD in the quench
   * - srx_aqg, stage
     - 0.049
     - the stage's current into TAIL
   * - srx_bias
     - 0.048
     - IREF and the bias lines
   * - srx_phase
     - 0.022
     - the logic's switching, mostly LEN's 2 pF
   * - srx_ed
     - 0.017
     - the followers and the gate divider
   * - srx_slicer
     - 0.0004
     - one decision a period
   * - total
     - 1.640
     -

The pattern of the ook bench gives 1.642 mW at tt in the CI run of 6f54446, 0.158 mW under the
specification's 1.8 mW.

Lower data rates
----------------

SRX also receives at 1 and 3 Mb/s. The host then runs QCLK at 1 or 3 MHz and keeps its high time at 100 ns,
so only the low time (the quench) grows. The Q-enhancement, the sawtooth, the strobe and the hold-off are
those of 5 Mb/s, as in the reference design ("A 500 uW 5Mbps ULP Super-regenerative RF Front-End",
Sections I and IV). The start-up search always runs with QCLK at 5 MHz, and its code holds at every rate.

We checked that the long low time leaves the quench alone. The model bench runs the quench transient of the
whole front end at 3 and 1 MHz beside the one at 5 MHz, two periods from the quench's operating point, at
the AC's critical code. At tt (extracted core, ``signoff sim signoff/srx.toml model --corner tt`` at commit
7f904b1) the tables agree:

.. list-table::
   :header-rows: 1

   * - figure at tt
     - 5 MHz
     - 3 MHz
     - 1 MHz
   * - DAC opens after the QCLK rise (ns)
     - 1.433
     - 1.425
     - 1.437
   * - DAC closes after the QCLK fall (ns)
     - 16.06
     - 16.15
     - 16.06
   * - DAC's own excess over its CAL current, largest / smallest (LSB)
     - -0.061 / -0.134
     - -0.082 / -0.150
     - -0.102 / -0.163
   * - stage's current at 40 / 80 ns (uA)
     - 22.9 / 123.2
     - 22.4 / 122.9
     - 22.4 / 122.9
   * - stage's current at the strobe over I_DAC(D)
     - 0.1186
     - 0.1185
     - 0.1185

RAMP starts from the same reset, the hold-off is the same, and the only change is in the DAC's level. At
1 MHz the DAC runs 0.04 LSB lower at tt, 0.07 at ss_cold and 0.09 at ss_hot, and 0.03 LSB higher at ff_cold
(0.144 LSB, inside the lift row's 0.25). The path is VBD. At 5 MHz it has not quite returned from the last
window when QCLK rises (0.27 mV above its rest at tt), and at 1 MHz it has, so in the window it sits about
0.2 mV lower and the DAC about 2 uA lower. That comes from a hand run of the quench deck at tt with VBD saved
(``params.quench_deck``, extracted core, commit 075ee8b). The LNA's rest is
the same at every rate too, because its power in the runs below fits its 5 Mb/s power spread over the longer
period with a rest of about 44 ns at each rate. No circuit was changed for the lower rates.

Each mode's sensitivity comes from the model with that mode's own quench tables and the code that the
search found at 5 MHz. The model bench counts 10,000 bits at each end of a 2 dB bracket about the 5 Mb/s
sensitivity and halves it twice. Where the passing end has no errors, that end is taken, so the figure is
conservative by up to 0.5 dB. The figures come from the CI run of 6f54446 (extracted core, noise estimate):

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - sens (5 Mb/s, dBm)
     - at most -60
     - -73.16
     - -66.60
     - -65.64
     - -79.32
   * - sens_3mbps (dBm)
     - at most -60
     - -72.66
     - -66.10
     - -65.14
     - -79.39
   * - sens_1mbps (dBm)
     - at most -60
     - -72.84
     - -65.60
     - -65.33
     - -79.38

On transistors, ``make modes`` runs the pattern 0 100110 at -55 dBm on the whole front end at tt, 1 and 3
Mb/s, after the parameter runs and the search at 5 MHz (bank 7, code 11, carrier 2.42458 GHz). Every block's
supply has its probe, as in ``make power``, and the average runs from the first strobe to the last. In
``make modes`` at commit 294787c (extracted core, the prescaler in srx_top with TUNE low) both rates decoded
every bit, with the ones' separations at 113.2 to 116.0 mV, in 467 s of wall time and 442 and 206
CPU-seconds on this machine (an Intel Xeon at 2.6 GHz). The powers equal those of the same runs at commit
cfc34af, before the prescaler, within 0.1 uW, and the prescaler draws under 0.1 uW. The 5 Mb/s column is
the same run with ``--rate 5`` at commit 6a6ebc4, before the prescaler (115.4 to 117.2 mV):

.. list-table::
   :header-rows: 1

   * - block
     - 5 Mb/s (mW)
     - 3 Mb/s (mW)
     - 1 Mb/s (mW)
   * - srx_core
     - 0.770
     - 0.462
     - 0.154
   * - srx_lna
     - 0.422
     - 0.471
     - 0.519
   * - srx_dsc
     - 0.254
     - 0.254
     - 0.254
   * - srx_aqg, sawtooth and balance
     - 0.060
     - 0.088
     - 0.116
   * - srx_aqg, stage
     - 0.049
     - 0.029
     - 0.010
   * - srx_bias
     - 0.048
     - 0.048
     - 0.048
   * - srx_phase
     - 0.022
     - 0.014
     - 0.005
   * - srx_ed
     - 0.017
     - 0.017
     - 0.017
   * - srx_slicer
     - 0.0004
     - 0.0002
     - 0.0001
   * - total
     - 1.642
     - 1.382
     - 1.122

The core and the stage run only in the window, so their power falls with the rate. The rest does not. The
buffer is always on, the LNA is on for the whole quench but its 44 ns rest, and the balance dummies draw
their 75 uA through the quench, so at 1 Mb/s these three take 0.89 of the 1.12 mW. A deeper cut at the low
rates would need the LNA and the dummies off through most of the quench.

Start-up search
---------------

srx_search is a five-step binary search clocked by QCLK. Each trial takes six periods. The trial's code is
set in normal mode, so the quench that follows clears the tank. The next rising edge switches to CAL mode
and raises kick, and five periods (1 us) later the search takes the verdict and clears the trial's bit if
the tank was loud. A result of 0 gets one more trial at code 0. The search returns the highest quiet code,
and flags code 0 loud and code 31 quiet as statuses, on which every bench fails. A search takes 30 or 36
periods (6 or 7.2 us).

The specification defines a quiet code by the tank amplitude 1 us after the kick against 100 mV, so the
sign-off search uses the model's tank as its verdict, and the quiet bench then kicks the transistors at the
found code and the next. On the chip nothing measures the tank against 100 mV. The verdict there is the
slicer in CAL mode: srx_cal wires DOUT to the search's loud input, and the search reads it at the QCLK
rising edge 1 us after the kick, half a period after the strobe that decided it. The detector then follows
a tank that is held at the trial code, and the slicer trips at its fixed threshold, which stands for 57 to
116 mV of tank over the corners (threshold bench, schematic, CI run of 6f54446). A code whose tank settles
between that trip and 100 mV is therefore loud on the chip and quiet in the benches, and the search bench
holds such a case (F1).

The model bench runs the search a second time with the model's slicer as the verdict, with its threshold 3
sigma below and 3 sigma above nominal (the slicer's mismatch estimate from the kit's devices), and at the
code that each search finds it takes the sensitivity and the gain budget with that same threshold, because
the same slicer then slices the data. The carrier stays on the channel of the 100 mV search. The rows
verdict_sens_low and _high (sensitivity), verdict_one_low and _high (a one at -60 dBm at the bottom of the
interval that the slicer's verdict leaves) and verdict_zero_low and _high (zeros at its top) hold these
cases at every corner. In every run so far the slicer's search found the same code as the 100 mV search,
at both ends of its threshold, and the figures are in "Results".

Tuning
------

srx_cal runs the calibration after power-up with QCLK at 5 MHz: srx_tune picks the bank code, then
srx_search finds the DAC code at that bank code, and both are left on B3 to B0 and D4 to D0 for receive.
While tuning, CAL and TUNE are 1 and srx_tune sets the DAC code, so the oscillator runs continuously and the
prescaler gives FDIV, the tank frequency divided by 16. We tune near critical, because there the swing is set
by compression and stays small, so the running tank is pulled only a few MHz from its small-signal resonance,
and alike at every corner.

For each bank code srx_tune first finds the lowest DAC code at which FDIV toggles, by a binary search of
five trials. Each trial quenches the tank at code 0 for 2 periods, sets the trial code, waits 24 periods
(4.8 us) and then counts FDIV for 4 periods, and the code runs when at least 16 edges came. The wait is
long because a tank just past critical starts from its own thermal noise, about 50 uV, and grows at the
rate G/2C, where G is its net negative conductance. Growing to 100 mV takes 2C/G x ln(2000), which is
1 to 3 us for most codes in the tune bench and 4.27 us at worst (ff_cold, bank code 11). A code that would
need more than 4.8 us counts as not running, so the next one is found instead. srx_tune then sets the
code two above the one found (K = 2, at most code 31), waits another 24 periods and counts FDIV over 64
periods, so one count is 1.25 MHz of tank frequency, the unit of the channel input CH (2.42 GHz is 1936).
A correction for each bank code (``rtl/srx_tune_table.sv``) carries this running frequency to the receive
frequency, the AC resonance at the highest code below critical, where the search will park the tank. The
bank code whose estimate lies nearest CH wins. A bank code at which no code runs, or whose lowest running
code lies within two codes of the top so that no code is left to count at, is passed over. The
count runs in FDIV's own clock domain under a synchronised copy of the window and is read once the
window's end has come back through a synchroniser.

One bank code takes 5 x 33 + 91 = 256 periods (51.2 us), so tuning takes 4096 periods (819.2 us) and the
whole calibration, with the search, 4131 periods (826.2 us) in the tune bench at tt, ss_cold and ff_cold.
At ss_hot bank codes 11 to 15 run at no code and bank code 10 first runs at code 30, so these six take only
their 165 periods of search, and the calibration takes 3585 periods (717.0 us). The first attempt, which ran
the tank at code 28, took 234.2 us.

.. list-table:: srx_cal
   :header-rows: 1

   * - pin
     - direction
     - function
   * - qclk, rst_n
     - in
     - quench clock (rising edge) and asynchronous reset, active low
   * - start
     - in
     - a calibration starts at the first rising edge with start high; start must fall before the next
   * - ch[11:0]
     - in
     - channel frequency in units of f_QCLK / 4 (1.25 MHz at 5 MHz)
   * - fdiv
     - in
     - the prescaler's output, at most 2.82 GHz / 16
   * - dout
     - in
     - the slicer's decision, the search's verdict in CAL mode
   * - cal, d[4:0], b[3:0], tune
     - out
     - drive CAL, D4 to D0, B3 to B0 and TUNE; after done, b and d hold the found codes
   * - kick
     - out
     - the search's kick, a stimulus for the testbench only, left open on the chip
   * - busy, done
     - out
     - calibration running, and codes found (held until the next start)
   * - no_fdiv, code0_loud, top_quiet
     - out
     - statuses: no bank code gave a count, code 0 was loud, or code 31 was quiet

The correction is the receive frequency less the running frequency at each bank code. The counted code
lies two to three codes above the parked one, where the AC resonance is lower, and the swing of 0.15 to
0.26 V moves the running tank by -3.8 to +0.4 MHz from that resonance, so over the four corners the
correction runs from +3.1 to +6.6 MHz. The tune bench takes these figures from the loaded core with the
prescaler running (TUNE rising 0.5 ns into each run), because its clock pair loads the tank through the taps. The table holds the middle of the corners' values, so the error budget has three terms:

.. list-table:: Tuning error budget (extracted core, tune bench runs with ``--all-banks`` at commit e8fd349)
   :header-rows: 1

   * - term
     - MHz
     - source
   * - count resolution
     - 1.25
     - one count of FDIV over 64 QCLK periods
   * - the correction's spread over the corners
     - 1.64
     - the largest deviation of a corner's receive less running frequency from the table
   * - the interpolated pull
     - 1.61
     - the largest error of the tune bench's pull, interpolated from three bank codes, against a run at
       every bank code

The sum, 4.5 MHz, is about a fifth of a bank step (19 to 23 MHz). The tune bench judges a chosen bank
code against this budget: it must be the nearest by the receive frequencies, or the next nearest where the
channel lies within the budget of the midpoint between them. Every bank code whose receive frequency lies
near the band is counted at every corner. At ss_hot bank codes 11 to 15 run at no code, and bank code 10
first runs at code 30, so all six are passed over. Bank code 10 receives at 2.3427 GHz and bank code 9 at
2.3618 GHz, so the band's bottom channel (2.36 GHz) lies nearest bank code 9, and the passed-over codes are
never needed.

.. list-table:: Tune bench (CI run of 6f54446, model with tables from the extracted core)
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - channels of 2.36 to 2.485 GHz that fail (of 101)
     - 0
     - 0
     - 0
     - 0
   * - the chosen code's excess distance over the nearest's (MHz)
     - 0.68
     - 0.00
     - 2.40
     - 2.98
   * - the chosen code's largest distance from the channel (MHz)
     - 10.41
     - 10.79
     - 13.20
     - 10.30

Every corner tunes every channel of the band, and the chosen code lies at most 3.0 MHz farther from the
channel than the nearest.

On silicon one more term applies. The tune bench finds each bank code's lowest running code from the AC with
TUNE low, while srx_tune counts with the taps connected, which take about 22 uS (a third of a DAC step) from
the tank. A code whose start takes close to 4.8 us may or may not be found, and finding the next code moves
the counted code up by one, which lowers the running frequency by about 1 MHz (the AC resonance moves 0.4 to
1.3 MHz a code near critical).

The prescaler must divide the running tank at the counted code. Its amplitude (half the peak-to-peak
differential voltage of OUTP less OUTN over the last 40 ns of the run) is at least 0.183 V at tt, 0.187 V at
ss_cold, 0.145 V at ss_hot and 0.196 V at ff_cold over every bank code that is counted (``python3
benches/tune.py CORNER --all-banks`` at commit e8fd349). The 0.145 V at ss_hot is bank code 9, counted at
code 30. Bank code 10 there would have been counted at code 31, only one code past its lowest running code,
with 76 mV, which is why srx_tune passes such a bank code over.

Tuning-mode prescaler
---------------------

In the tuning mode srx_presc divides the running tank by 16 into FDIV, which standard-cell logic counts over
a window of QCLK periods. The prescaler senses OUTP and OUTN through two equal 5u x 5u MIMs (37.5 fF), each
behind a PMOS switch on the tank side that TUNE closes. Its first divide-by-2 is a pair of current-mode
latches with 9 kohm rppd loads, clocked straight from the taps by one clock pair. The clock pair has no
tail. Its gates are biased through 20 kohm from a diode that is fed from TUNE through 18 kohm, and each
clock device mirrors that diode at 4:1, so the divider's current and the clock pair's overdrive follow the
process. A pair with a mirror load brings the half-rate output to full swing, and three TSPC stages and an
inverter follow. The cell has 51 MOS.

With TUNE low the switches are open, so the receiving tank sees only their drains, 0.5 to 1 uS and 0.7 MHz
more than with no prescaler at all (the tank's AC at bank code 7 at ss_hot, tt and ff_cold, hand runs at
commit e2133d9). Without them, the taps and the gates' bias resistors took 21 to 24 uS and 2 MHz. The diode
then carries no current, so the clock pair's gates sit at VSS, the mirror-load pair's tail and the TSPC
dividers' foot are off, a 100 kohm rppd holds the foot at VDD, and a PMOS holds the last stage's output
high, so FDIV stays low. The switches sit on the tank side because the tank's common mode is VDD, where a
PMOS turns fully on, while the gates sit near 0.7 V, where an NMOS switch passed only a quarter of the swing.

The presc bench drives the cell alone through 275 ohm a side (the loaded tank's 550 ohm) and loads FDIV
with a sg13g2_inv_1 input and 4 fF of wire. Its amplitude is the peak differential voltage of the two
sources behind those resistors, which the tune bench's amplitude matches, because the taps' load drops only
a few percent across 550 ohm at 2.8 GHz. A frequency or amplitude counts as divided when each of 8 FDIV
periods, after two for settling, spans exactly 16 tank periods. The range to divide is the corner's own:
from its lowest bank frequency to 10% above its highest, from the bank's AC at DAC code 16. The bench walks
outward from each end in steps of 30, 100, 300, 600 and 900 MHz while the cell divides, at the tuning mode's
smallest amplitude (145.1 mV, ss_hot), and bisects the smallest amplitude that divides at the top of the
range from 0.1 to 1 of it, to within 0.014 of it.

.. list-table:: srx_presc (CI run of 6f54446, schematic)
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - row
   * - range to divide (GHz)
     - 2.290 to 2.805
     - 2.244 to 2.771
     - 2.268 to 2.809
     - 2.311 to 2.800
     -
   * - divided beyond the top at 145.1 mV (MHz)
     - 900
     - 300
     - 300
     - 900
     - at least 0
   * - divided below the bottom at 145.1 mV (MHz)
     - 600
     - 900
     - 600
     - 300
     - at least 0
   * - smallest amplitude divided at the top (mV)
     - 16.6
     - 39.0
     - 45.1
     - 39.0
     -
   * - the same, share of 145.1 mV
     - 0.114
     - 0.269
     - 0.311
     - 0.269
     - at most 0.5
   * - supply current while dividing the top (uA)
     - 287.1
     - 195.9
     - 201.6
     - 392.1
     - at most 500
   * - supply current with TUNE low (nA)
     - 0.32
     - under 0.01
     - 3.4
     - 0.18
     - at most 1000

At tt the bisection reached its floor, so 16.6 mV is an upper bound. The margins are grid steps, so 900 MHz
means that the cell divided at every step tried. FDIV stays below 0.001 mV with TUNE low at every corner.

The tune_osc bench runs the loaded core in the tuning mode at bank code 7 at tt, at the code that srx_tune
counts (the lowest running code, 12, plus 2), for 200 ns at a 10 ps trapezoidal step (CI run of 6f54446,
extracted core). From 100 ns on the tank runs at 2.4196 GHz with 240 mV of amplitude, and FDIV times 16 gives
the same frequency within 5.8e-5 % over 14 FDIV periods, each of 16 tank periods. Both frequencies are
corrected for the trapezoidal rule's warp. The AC resonance at code 14 is 2.4211 GHz, so the running tank lies
1.5 MHz below it (the pull), and 3.9 MHz below the receive frequency, the AC resonance at the parked code 11
(2.4235 GHz).

Results
-------

.. include:: datasheet_table.rst

S11 fails with the tank at its park. With the LNA on and the DAC at the highest code below critical, as in
the first 25 to 45 ns of every bit and in every CAL-mode trial of the search, the tank presents about
1/(4 G) at resonance, where G is its net conductance, and the LNA's reverse admittance (about -6 - j34 uS
on the schematic at tt) carries it to the gate as Y12 Y21/(4 G). Below about 40 to 55 uS on the schematic,
and 70 to 100 uS extracted, that outgrows the source's conductance and the input turns active, while the
DAC's grid can put the park anywhere within one LSB (30 to 70 uS) above critical. The s11 row's figure is
therefore the worst over the quench and the park (the s11_park bench, schematic from ``make views`` at
6396773, extracted from the CI run of 01561b9):

.. list-table::
   :header-rows: 1

   * - view
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - schematic, worst over the quench and the park (dB)
     - +15.6
     - +5.39
     - +13.24
     - +12.05
   * - drawn blocks extracted, the same (dB)
     - +28.72
     - +15.94
     - +12.31
     - +18.21
   * - drawn blocks extracted, the quench alone (dB)
     - -12.01
     - -9.38
     - -12.08
     - -11.79

The row misses -8 dB at every corner and stays in ``signoff/pending`` as unmet. The s11 bench's own state,
the DAC at code 0 with the pedestal on, meets it (the s11 line of the table above), and so does the quench.
Three attempts on the LNA cut the reverse path by up to 12 times without meeting the row, and the LNA is
unchanged. They are recorded in ``doc/attempts/``.

The table comes from the CI run of 01561b9, which measured every row at every corner. Two rows miss and are
listed in ``signoff/pending``: s11_park at every corner, described below, and model_next at ff_cold, where the
model's kicked amplitude at the next code is 1.021% under the transistors against 1%.

Every row of the specification and of the project's own checks is listed, with the worst value at each
corner (the worst of the 30 mismatch samples where the row draws them), the least margin over the corners
(positive when met) and the source of the figure. "Drawn blocks extracted" means that srx_core, srx_lna,
srx_dsc, srx_ed and srx_slicer are their extracted layouts (capacitance; the core's and the LNA's parallel
units merged) and every other block is its schematic with junction areas and estimated wire loads. "Model"
means srx_model under Verilator, with parameters from block simulations at the same corner. Stretch rows
are printed and gate nothing. The locked rows name their source as written before the blocks were drawn, so
the table says "extracted core" for the bank rows, for example, while every run folder's cells.spice holds
all five drawn blocks extracted. The prescaler's rows run srx_presc alone (schematic), and the flow rows come
from the OpenROAD flow of srx_cal (the tuning logic and the search). The rows of the drawn blocks'
own configurations (lna_outp_cap, dsc_balance, ed_one, slicer_trip, dnl_core) run each block alone,
extracted.

Schematic and extracted views
-----------------------------

The rows that the drawn blocks move are set side by side below: the schematic view, with every block as its
schematic, and the extracted view of the sign-off run. The drawn blocks' schematics carry no wire loads, so
the schematic view holds their devices alone. The specification states S11 on schematic transistors, so the
schematic view's S11 is the specification's own figure, +15.6 dB at worst over the quench and the park.

.. include:: views_table.rst

What moved, row by row:

- s11: the drawn gate carries about 46 fF to VSS that the schematic leaves out, most of it the DC block's
  bottom plate over the substrate, so C2 sits between the two views and both meet -8 dB in the s11
  bench's state (DAC at code 0, pedestal on).
- s11_park: each view parks at its own codes, 3.7 to 8.7 uS above critical on the schematic and 1.0 to
  5.7 uS extracted, and S11 grows as the park nears critical. The drawn LNA adds 4.5 fF from OUTP to its
  drain and 4.3 fF from drain to gate to the reverse path.
- bank_low, bank_high, bank_step: in the schematic view the core is its schematic too. The extracted core's
  trunks and units, the LNA's drawn OUTP and the buffer's drawn inputs lower every code by about 0.7 to 1.6%.
- threshold rows: the slicer's threshold is set by its drawn wiring, the capacitance of xo, xr, outo and
  outr and their coupling to each other and to tail. Its schematic carries none of it, and there the nominal
  threshold is 8 to 15 mV against 24 to 36 mV extracted, so at ss_cold one sample trips at rest and the
  schematic view's threshold rows go unmeasured. The unit-form schematic with estimated wire loads, on which
  the threshold was centred before the drawing, stands in the history of cells/srx_slicer.sp.
- decision_fall and threshold_tank follow the same threshold: the tank amplitude it takes is lower on the
  schematic because the threshold is.
- sens, bw, power, agree, agree_offset and the ook separation: the model and ook benches were not run in the
  schematic view. At 12 to 31 CPU-minutes a corner on this machine they did not fit beside the CI run, so
  those rows give the extracted figure alone.

Noise basis
-----------

ngspice has no periodic noise analysis, and its devices are silent in transient. Every BER, sensitivity and
bandwidth figure therefore comes from the model, whose noise is a white current into the tank with the
density that ``.noise`` of the LNA and tank gives at the tank frequency (a code below critical, the 50 ohm
source in place). These figures are estimates. The noise run checks that rppd makes noise (the kit's rppd
gives exactly its thermal noise). The model's agreement with the transistors is checked without noise on
the detector's one/zero separation (row agree) and on the kicked amplitude above the found code (row
model_next).

Plots
-----

.. figure:: ook_tt.png

   The OOK pattern at -55 dBm at tt: detector, replica and DOUT (ook bench, extracted core).

.. figure:: bank.png

   Tank frequency against bank code at the four corners (bank bench, extracted core).

.. figure:: dac.png

   DAC current against code, and DNL of the 30 mismatch samples at tt (dnl bench, extracted core).

.. figure:: s11.png

   S11 across the band with the DAC at code 0 and the pedestal on (s11 bench, the LNA loaded by the
   extracted core). With the tank at its park S11 fails (row s11_park).

.. figure:: quench.png

   Tail current in one bit at the four corners, the DAC's and the sawtooth stage's drawn apart (the model's
   quench tables, measured on the extracted core by the model bench in the CI run of 24279fc). The DAC's
   level is the model's i_dac at the found code, the CAL-mode supply current less that of the quench state,
   which also stops the balance dummies' current (about 75 uA at tt), so it lies that much under the DAC's
   own current; the model's tables of conductance against current share that offset.

.. figure:: ber.png

   BER against input power, and against carrier offset at -55 dBm (``make ber``, model, noise estimate).

.. figure:: srx_core_layout.png

   The drawn core, 81.2 by 165.0 um.

.. figure:: srx_lna_layout.png

   The drawn LNA, 136.4 by 73.2 um.

.. figure:: srx_dsc_layout.png

   The drawn buffer, 48.0 by 68.4 um.

.. figure:: srx_ed_layout.png

   The drawn detector and replica, 105.2 by 75.9 um.

.. figure:: srx_slicer_layout.png

   The drawn slicer, 30.6 by 35.4 um.

Sweeps outside the sign-off
---------------------------

``make ber`` sweeps the model's BER against input power (-80 to -54 dBm, 20,000 bits a point) and
against carrier offset at -55 dBm at the four corners, each with its own parameters and search. The run at
commit 24279fc gave:

.. list-table::
   :header-rows: 1

   * - corner
     - found code
     - BER 1e-3 crossed between (dBm)
     - offsets with BER under 1e-3 at -55 dBm (MHz)
   * - tt
     - 11
     - -74 and -73
     - -10 to +15 (misses at -15 and +20)
   * - ss_cold
     - 8
     - -67 and -66
     - -7.5 to +7.5 (misses at -10 and +10)
   * - ss_hot
     - 23
     - -66 and -65
     - -10 to +7.5 (misses at -15 and +10)
   * - ff_cold
     - 7
     - -76 and -75
     - -10 to +15 (misses at -15 and +20)

The curves agree with the model bench's sensitivity in the sign-off run, and the offsets with the band it
finds by bisection (19 to 30.25 MHz). The bandwidth stretch (15 MHz) is missed at every corner, because
at -55 dBm the receiver still has 11 to 20 dB of excess over its sensitivity, and the stretch needs about
10 dB of rejection at 7.5 MHz. ``make crossings`` runs the block benches at the crossings of the ranges
(``doc/crossings.rst``).

Open items
----------

``signoff/pending`` lists what stays open, with its reasons and the attempts made. The CI run of 01561b9
ended SIGNOFF PASS on the five drawn blocks' configurations and SIGNOFF OPEN on the front end, whose open
items are S11 with the tank at its park (row s11_park, every corner) and model_next at ff_cold (-1.021%
against 1%). The band at ff_cold is 29.25 MHz, inside its 30 MHz by one step of its bracket; it follows
where critical falls within one DAC step. The sign-off run exceeds the 180 CPU-minutes allowed on this
machine, an Intel Xeon at 2.0 GHz, which runs the same benches four to five times slower than the 2.6 GHz
Xeon of the earlier runs; the list holds that with its figures. The findings that stay open are:

- The first loud code settles at 120 to 190 mV over the corners (quiet bench by corner, commit 6de4cbf), not
  the 200 mV aimed at, so the quiet boundary stays soft.
- At the passives-against-transistors crossings the bank misses the band's ends by up to 25 MHz.
- At the six crossings at 125 C the stage's share of I_DAC(D) at the strobe is 0.142 to 0.162, above the
  0.1356 that the sawtooth row allows at the sign-off corners.
- The row agree_offset ties the model's selectivity to the transistors 10 MHz either side at tt. A hand run
  at 14 MHz, near the band's edge, gave 0.95 and 2.42 dB (commit 57b2f01). On earlier circuits, 15 MHz
  out, near the response's first null, the two parted by up to 12.6 dB, and no row holds them there.
