# S11 at the park, attempt 3: neutralisation

A 2.3 fF MIM (1.23 um square) from OUTN to the input gate cancels the input device's gate-drain path, since OUTN swings opposite to OUTP. srx_lna gains an OUTN port for it. Every other block is unchanged. The S11 row at the park (s11_park) misses -8 dB at every corner with the LNA as it stands, +15.6 dB at worst on the schematic.

## Change to cells/srx_lna.sp

```diff
--- a/cells/srx_lna.sp
+++ b/cells/srx_lna.sp
@@ -1,5 +1,5 @@
 * srx_lna: cascode common-source LNA, current into one side of the tank
-.subckt srx_lna RFIN VBL LEN OUTP VDD VSS
+.subckt srx_lna RFIN VBL LEN OUTP OUTN VDD VSS
 
 * input match
 * With the off-chip Lg, C2 and the gate capacitance transform the 1 kohm bias resistor to 50 ohm
@@ -7,6 +7,7 @@
 * the substrate, which this schematic leaves out. C2 sits between the two, so S11 holds with about the same
 * margin on this schematic and on the drawn block, each at its worst corner.
 xc1 RFIN gate cap_cmim w=50u l=50u $ DC block, 3.75 pF, 18 ohm at 2.42 GHz
+xcn OUTN gate cap_cmim w=1.23u l=1.23u
 xc2 gate VSS cap_cmim w=8.5u l=8.5u $ 108 fF shunt
 
 * gate bias
```

## Two-port

Y12 at 2.42 GHz fell from -5.8 - j34.4 uS to -6.5 + j0.4 uS at tt and from -7.6 - j36.2 to -8.3 + j2.2 uS at ss_hot, with Y21 unchanged, about five times less in product. What is left is the real part through the cascode's output conductance, which the MIM cannot cancel. With the second cascode of attempt 2 as well, the MIM overcompensates and the row gave +2.4 dB at tt and +32.8 dB at ss_hot.

## Run

The s11_park bench at each of the four corners with every block as its schematic and this LNA, on the circuits of commit 086adbc, the patched netlist in a folder outside the repository. The bench finds each bank code's park afresh, so the parks differ from those of the LNA as it stands.

| corner | worst over park and quench (dB) | quench alone (dB) | worst park, bank / DAC code | at (GHz) | park net conductance (uS) | bank codes in band |
|---|---|---|---|---|---|---|
| tt | -5.77 | -10.06 | 11 / 13 | 2.3780 | 10.37 | 6 |
| ss_cold | +1.02 | -13.07 | 8 / 10 | 2.3870 | 8.81 | 6 |
| ss_hot | +26.03 | -9.55 | 8 / 25 | 2.4049 | 0.22 | 6 |
| ff_cold | -0.10 | -10.72 | 13 / 9 | 2.3712 | 2.94 | 7 |

Not met. The ss_hot park fell 0.22 uS above critical, where any residual reverse path turns the input active.
