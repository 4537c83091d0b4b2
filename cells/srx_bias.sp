* srx_bias: reference diode for IREF and the bias lines of every block
.subckt srx_bias IREF VBL VBD VBA VBS VBE VDD VSS

* reference
* The 8u length holds the 2 uA copy within 3% while the copy sees VDD minus the VBA diode.
xmref IREF IREF VSS VSS sg13_lv_nmos w=5u l=8u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u $ five units at 2 uA
xmsink VBA IREF VSS VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one unit, 2 uA

* VBA line
xmpa VBA VBA VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ contract device, 2 uA

* PMOS sources, 2u x 2u units of the VBA diode
xmpd VBD VBA VDD VDD sg13_lv_pmos w=7.5u l=2u ng=2 as=2.55p ad=1.425p ps=16.36u pd=8.26u $ 7.5 uA, sets the DAC unit
xmps VBS VBA VDD VDD sg13_lv_pmos w=10u l=2u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u $ 10 uA
xmpe VBE VBA VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2 uA
xmpl VBL VBA VDD VDD sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 8 uA

* line diodes
xmnd VBD VBD VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ contract device, 7.5 uA
xmns VBS VBS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ contract device, 10 uA
xmne VBE VBE VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ contract device, 2 uA

* VBL diode
* Two fingers of the LNA input device, as separate instances so that their length mismatch
* averages. The LNA runs at a higher VDS under its cascode, which puts it near 450 uA, not 376 uA.
xmnl0 VBL VBL VSS VSS sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 4 uA
xmnl1 VBL VBL VSS VSS sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 4 uA

* VBD decoupling
* What is left of the DAC's gate charge after the dummies in srx_aqg settles back through the diode over
* about 35 ns. The 2 pF keep that residue under 0.25 LSB.
xcd VBD VSS cap_cmim w=36.5u l=36.5u

* line decoupling, 1 pF each
xcs VBS VSS cap_cmim w=25.8u l=25.8u
xce VBE VSS cap_cmim w=25.8u l=25.8u
xcl VBL VSS cap_cmim w=25.8u l=25.8u
xca VBA VDD cap_cmim w=25.8u l=25.8u
.ends srx_bias
