# Design failures

Each entry is a failure met while the first circuit was built, with its cause and the fix.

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
