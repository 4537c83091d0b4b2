# S11 at the park, attempt 2: a second cascode

A second NMOS of the cascode's size sits between the input device's drain and the cascode. Its gate is at 0.8 LEN, from an rppd divider of LEN (about 10.6 and 42 kohm) with 1 pF of MIM, so it is off while LEN is low. Every other block is unchanged. The S11 row at the park (s11_park) misses -8 dB at every corner with the LNA as it stands, +15.6 dB at worst on the schematic.

## Change to cells/srx_lna.sp

```diff
--- a/cells/srx_lna.sp
+++ b/cells/srx_lna.sp
@@ -24,7 +24,11 @@
 * its return rings down in the passive tank before the DAC opens. The MIM holds the gate at AC ground, because
 * a gate driven only by a gate's output follows OUTP through Cgd and moved the tank's conductance by 47 uS at
 * ss_hot. It also slows LEN's edges to about 10 ns, which softens the LNA's return.
-xmcas OUTP LEN drain VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ wide for headroom at ss_cold
+xmcas OUTP LEN mid VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ wide for headroom at ss_cold
+xmc2 mid vcg drain VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
+xrc1 LEN vcg VSS rppd w=1u l=38u b=0
+xrc2 vcg VSS VSS rppd w=1u l=152u b=0
+xcc vcg VSS cap_cmim w=25.8u l=25.8u
 xcl LEN VSS cap_cmim w=36.5u l=36.5u $ 2 pF
 * The top plate of xcl is 260 times the cascode's gate area, so LEN needs an antenna diode. The kit's dantenna
 * stops the transients with a time step too small, so the drain of an off NMOS serves as the diode.
```

## Two-port

Y12 Y21 at 2.42 GHz fell by 11 to 12 times, Y21 by 1.7 to 1.9 dB, and the LNA's current by 14% (405 uA at tt, 308 uA at ss_cold), because the extra device takes headroom from the input device. With an ideal 0.8 V gate bias instead of the divider the row gave +1.21 dB at tt (park 0.8 uS), -11.88 at ss_cold, -8.74 at ss_hot and -10.49 at ff_cold.

## Run

The s11_park bench at each of the four corners with every block as its schematic and this LNA, on the circuits of commit 086adbc, the patched netlist in a folder outside the repository. The bench finds each bank code's park afresh, so the parks differ from those of the LNA as it stands.

| corner | worst over park and quench (dB) | quench alone (dB) | worst park, bank / DAC code | at (GHz) | park net conductance (uS) | bank codes in band |
|---|---|---|---|---|---|---|
| tt | +0.44 | -10.26 | 11 / 13 | 2.3783 | 1.38 | 6 |
| ss_cold | -11.06 | -13.20 | 8 / 10 | 2.3874 | 3.80 | 6 |
| ss_hot | -8.58 | -9.67 | 10 / 28 | 2.3655 | 6.18 | 6 |
| ff_cold | -8.78 | -11.18 | 11 / 8 | 2.4054 | 4.61 | 7 |

Not met at tt, and met at the other corners only by the luck of where their parks fall. The lost gain would also move the sensitivity rows, so the change was not taken.
