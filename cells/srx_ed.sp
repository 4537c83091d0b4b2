* srx_ed: weak-inversion envelope detector with replica
.subckt srx_ed RFO EDO EDR VBE VDD VSS

* gate bias at 0.75 VDD, 5 uA, so EDO keeps the sink in saturation at ss_cold
xrb1 VDD vb VSS rppd w=0.5u l=115u b=0
xrb2 vb VSS VSS rppd w=0.5u l=346u b=0
xcb vb VSS cap_cmim w=12u l=12u

* RF coupled onto the bias; 20 kohm is far above the buffer's 2.6 kohm load at 2.4 GHz
xcc RFO g1 cap_cmim w=8u l=8u
xrg1 vb g1 VSS rppd w=0.5u l=38u b=0

* detector follower, wide for weak inversion at 4 uA
* Its threshold mismatch against the replica is the detector's offset, so the gate area is four times
* that of a 10u x 0.13u device (2.6 mV of offset sigma, not 5). The larger gate load costs about 2 dB
* of tank amplitude at the threshold.
xm1 VDD g1 EDO VSS sg13_lv_nmos w=20u l=0.26u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xm3 EDO VBE VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* C_ED sets about 8 MHz with the follower's gm and 2 mV/ns of fall
xc1 EDO VSS cap_cmim w=36u l=36u

* replica on the same bias behind a low-pass, so it holds the DC level only
xrg2 vb g2 VSS rppd w=0.5u l=38u b=0
xcg2 g2 VSS cap_cmim w=8u l=8u
xm2 VDD g2 EDR VSS sg13_lv_nmos w=20u l=0.26u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xm4 EDR VBE VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc2 EDR VSS cap_cmim w=36u l=36u

xw1 EDO VSS cparasitic c=5f
xw2 EDR VSS cparasitic c=5f
.ends srx_ed
