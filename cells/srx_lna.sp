* srx_lna: cascode common-source LNA, current into one side of the tank
.subckt srx_lna RFIN VBL LEN OUTP VDD VSS

* input match
* With the off-chip Lg, C2 and the gate capacitance transform the 1 kohm bias resistor to 50 ohm
* (input Q near 4.4). The drawn gate adds about 46 fF to VSS, most of it the DC block's bottom plate over
* the substrate, which this schematic leaves out. C2 sits between the two, so S11 holds with about the same
* margin on this schematic and on the drawn block, each at its worst corner.
xc1 RFIN gate cap_cmim w=50u l=50u $ DC block, 3.75 pF, 18 ohm at 2.42 GHz
xc2 gate VSS cap_cmim w=8.5u l=8.5u $ 108 fF shunt

* gate bias
xrb gate VBL VSS rppd w=1u l=3.6u b=0 $ 1 kohm, the real part that is matched
xcb VBL VSS cap_cmim w=36.5u l=36.5u $ 2 pF, keeps the far end of xrb at AC ground

* input device
* The fingers are 1u x 0.2u like the two-finger VBL diode in srx_bias, so 94 fingers give 47 times
* its current. L is 0.2u rather than 0.13u because the shorter device's current follows VDS and
* length mismatch too closely.
xmin drain gate VSS VSS sg13_lv_nmos w=94u l=0.2u ng=94 as=18.16p ad=17.86p ps=132.32u pd=129.72u $ 450 uA, moderate inversion

* cascode
* Its gate is LEN, which srx_phase pulls low for the first half of the quench, so the LNA rests there and
* its return rings down in the passive tank before the DAC opens. The MIM holds the gate at AC ground, because
* a gate driven only by a gate's output follows OUTP through Cgd and moved the tank's conductance by 47 uS at
* ss_hot. It also slows LEN's edges to about 10 ns, which softens the LNA's return.
xmcas OUTP LEN drain VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ wide for headroom at ss_cold
xcl LEN VSS cap_cmim w=36.5u l=36.5u $ 2 pF
* The top plate of xcl is 260 times the cascode's gate area, so LEN needs an antenna diode. The kit's dantenna
* stops the transients with a time step too small, so the drain of an off NMOS serves as the diode.
xmdl LEN VSS VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ antenna diode, its gate large enough for VSS's metal
.ends srx_lna
