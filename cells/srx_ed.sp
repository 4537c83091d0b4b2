* srx_ed: weak-inversion envelope detector with replica
.subckt srx_ed RFO EDO EDR VBE VDD VSS

* gate bias at 0.75 VDD, 5 uA, so EDO keeps the sink in saturation at ss_cold
* The long resistors are drawn as bent rppd, l a stripe; b bends keep 115u and 346u of body.
xrb1 VDD vb VSS rppd w=0.5u l=18.56u b=5
xrb2 vb VSS VSS rppd w=0.5u l=18.54u b=17
xcb vb VSS cap_cmim w=12u l=12u

* RF coupled onto the bias; 20 kohm is far above the buffer's 2.6 kohm load at 2.4 GHz
* xcc is 11u rather than 8u. It passes 0.92 of RFO to g1 against 0.77, and its heavier load on RFO costs
* less than that (threshold bench at ss_hot, extracted). A 12u MIM gave the same ed_one at ff_cold, because
* its larger bottom plate loads g1 as well.
xcc RFO g1 cap_cmim w=11u l=11u
xrg1 vb g1 VSS rppd w=0.5u l=18.64u b=1

* detector follower and replica, four 2u fingers each, drawn d A B B A B A A B d
* Their gates and overlaps load g1 behind xcc. With 5u fingers the ss_hot threshold took 134 mV of tank,
* and with 2u fingers, the 11u xcc and the 1.5u sinks it takes 104 mV. The smaller gates give the detector
* 4.1 mV of offset sigma at ss_cold, against 2.1 mV with 5u fingers, and the threshold a spread of 0.15 of
* its mean (threshold bench, 30 samples, extracted).
* Each finger is its own instance with its own mismatch draw.
xm1a VDD g1 EDO VSS sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm1b VDD g1 EDO VSS sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm1c VDD g1 EDO VSS sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm1d VDD g1 EDO VSS sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2a VDD g2 EDR VSS sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2b VDD g2 EDR VSS sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2c VDD g2 EDR VSS sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2d VDD g2 EDR VSS sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmd1 VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmd2 VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sinks, drawn d A B d
* 1.5u wide, 3 uA a side rather than 4. The settled transfer at ss_hot gains about 1 mV of tank, and the
* slower follower keeps ed_one at ff_cold under its 55 mV (54.6 against 55.6 mV with 2u sinks, extracted).
xm3 EDO VBE VSS VSS sg13_lv_nmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm4 EDR VBE VSS VSS sg13_lv_nmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmd3 VSS VSS VSS VSS sg13_lv_nmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmd4 VSS VSS VSS VSS sg13_lv_nmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* C_ED sets about 6 MHz with the follower's gm and 1.5 mV/ns of fall
xc1 EDO VSS cap_cmim w=36u l=36u

* replica on the same bias behind a low-pass, so it holds the DC level only
* xcg2 is drawn as xcc's twin, mirrored.
xrg2 vb g2 VSS rppd w=0.5u l=18.64u b=1
xcg2 g2 VSS cap_cmim w=11u l=11u
xc2 EDR VSS cap_cmim w=36u l=36u
.ends srx_ed
