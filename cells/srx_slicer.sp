* srx_slicer: PMOS-input StrongARM with built-in threshold, NAND SR latch
.subckt srx_slicer EDO EDR SCLK DOUT VDD VSS

* local clock inverse, low while evaluating
xmcn clkn SCLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcp clkn SCLK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tail
* Long and narrow on purpose. It runs in triode as a large resistor, so the pair sits near
* weak inversion and the threshold below barely moves with the input common mode. At 0.6u it
* gives the pair enough current to decide within about 17 ns of the strobe at ss_hot with the
* drawn wiring.
xmt tail clkn VDD VDD sg13_lv_pmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* input pair, 2u x 0.5u units in one row, dummies at the ends (d o o r o o r o o d)
* EDO has three times the width of EDR, so EDO has to sit 26 to 35 mV above EDR (over the
* corners, extracted) before DOUT goes high. Every unit has its own drain, and the drain and
* wire load on xo against xr moves that threshold as much as the width ratio does: the unit
* width sets it, and 1.6u units gave 4 mV more at ss_cold. The wiring comes from the extraction.
xmio1 xo EDO tail VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmio2 xo EDO tail VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmio3 xo EDO tail VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmio4 xo EDO tail VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmio5 xo EDO tail VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmio6 xo EDO tail VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmir1 xr EDR tail VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmir2 xr EDR tail VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmdi1 VDD VDD VDD VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmdi2 VDD VDD VDD VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* regenerative latch
xmlo outo outr xo VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlr outr outo xr VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmno outo outr VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnr outr outo VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* reset to VSS while SCLK is low
xmrxo xo clkn VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmrxr xr clkn VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmroo outo clkn VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmror outr clkn VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* latch inputs, active low, equal loads on both outputs
xmson setn outr VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsop setn outr VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmron resetn outo VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmrop resetn outo VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* SR latch, holds the decision from strobe to strobe
xmq1 q setn qa VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmq2 qa qn VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmq3 q setn VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmq4 q qn VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmqn1 qn resetn qb VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmqn2 qb q VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmqn3 qn resetn VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmqn4 qn q VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* output buffer
xmdn DOUT qn VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmdp DOUT qn VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends srx_slicer
