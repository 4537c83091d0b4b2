# S11 at the park, attempt 1: a longer cascode

The cascode is 0.3 um long instead of 0.13 um, so its output conductance, which lets OUTP move the input device's drain, is lower. Every other block is unchanged. The S11 row at the park (s11_park) misses -8 dB at every corner with the LNA as it stands, +15.6 dB at worst on the schematic.

## Change to cells/srx_lna.sp

```diff
--- a/cells/srx_lna.sp
+++ b/cells/srx_lna.sp
@@ -24,7 +24,7 @@
 * its return rings down in the passive tank before the DAC opens. The MIM holds the gate at AC ground, because
 * a gate driven only by a gate's output follows OUTP through Cgd and moved the tank's conductance by 47 uS at
 * ss_hot. It also slows LEN's edges to about 10 ns, which softens the LNA's return.
-xmcas OUTP LEN drain VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ wide for headroom at ss_cold
+xmcas OUTP LEN drain VSS sg13_lv_nmos w=40u l=0.3u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ wide for headroom at ss_cold
 xcl LEN VSS cap_cmim w=36.5u l=36.5u $ 2 pF
 * The top plate of xcl is 260 times the cascode's gate area, so LEN needs an antenna diode. The kit's dantenna
 * stops the transients with a time step too small, so the drain of an off NMOS serves as the diode.
```

## Two-port

The LNA's reverse admittance at 2.42 GHz (RFIN to OUTP, bias as in lna_ac, schematic at tt) fell from |Y12| of 35 uS to 27 uS. The longer cascode also loads the tank differently, so every corner parks at other codes, nearer critical.

## Run

The s11_park bench at each of the four corners with every block as its schematic and this LNA, on the circuits of commit 086adbc, the patched netlist in a folder outside the repository. The bench finds each bank code's park afresh, so the parks differ from those of the LNA as it stands.

| corner | worst over park and quench (dB) | quench alone (dB) | worst park, bank / DAC code | at (GHz) | park net conductance (uS) | bank codes in band |
|---|---|---|---|---|---|---|
| tt | +29.95 | -10.20 | 9 / 12 | 2.4139 | 0.53 | 6 |
| ss_cold | +24.90 | -12.73 | 9 / 11 | 2.3665 | 0.81 | 6 |
| ss_hot | +21.76 | -10.13 | 9 / 27 | 2.3845 | 1.03 | 6 |
| ff_cold | +17.87 | -10.44 | 8 / 7 | 2.4545 | 2.47 | 7 |

Not met. The reverse path fell by a quarter, far short of the hundred times or more that the parks seen here need.
