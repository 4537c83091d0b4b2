SRX dsc_balance: the loads that srx_dsc puts on OUTP and OUTN at 2.42 GHz, and its gain to RFO
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/srx_dsc.sp

.param vdd=1.2

vsup vdd 0 {vdd}

* VBS and VBE lines with the devices and sizes of srx_bias: reference, 2 uA sink, VBA diode, sources, diodes
iref vdd iref 10u
xmref iref iref 0 0 sg13_lv_nmos w=5u l=8u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u
xmsink vba iref 0 0 sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpa vba vba vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmps vbs vba vdd vdd sg13_lv_pmos w=10u l=2u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
xmns vbs vbs 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcs vbs 0 cap_cmim w=25.8u l=25.8u
xmpe vbe vba vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmne vbe vbe 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xce vbe 0 cap_cmim w=25.8u l=25.8u

* detector input with the devices and sizes of srx_ed: bias divider, coupling MIM, gate resistor,
* the four follower fingers as one device, sink and C_ED
xrb1 vdd vbd 0 rppd w=0.5u l=18.56u b=5
xrb2 vbd 0 0 rppd w=0.5u l=18.54u b=17
xcbd vbd 0 cap_cmim w=12u l=12u
.subckt detector rfo vbd vbe vdd
xcc rfo g cap_cmim w=11u l=11u
xrg vbd g 0 rppd w=0.5u l=18.64u b=1
xm vdd g edo 0 sg13_lv_nmos w=8u l=0.26u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u
xms edo vbe 0 0 sg13_lv_nmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xced edo 0 cap_cmim w=36u l=36u
.ends detector

* the tank's sides at VDD through 10 ohm, one buffer driven on OUTP, one on OUTN, one differentially
vp1 sp1 vdd dc 0 ac 1
rp1 sp1 outp1 10
rn1 outn1 vdd 10
xdsc1 outp1 outn1 rfo1 vbs vdd 0 srx_dsc
xload1 rfo1 vbd vbe vdd detector

rp2 outp2 vdd 10
vn2 sn2 vdd dc 0 ac 1
rn2 sn2 outn2 10
xdsc2 outp2 outn2 rfo2 vbs vdd 0 srx_dsc
xload2 rfo2 vbd vbe vdd detector

vp3 sp3 vdd dc 0 ac 0.5
rp3 sp3 outp3 10
vn3 sn3 vdd dc 0 ac 0.5 180
rn3 sn3 outn3 10
xdsc3 outp3 outn3 rfo3 vbs vdd 0 srx_dsc
xload3 rfo3 vbd vbe vdd detector

.control
set num_threads=1
op
ac lin 1 2.42g 2.42g
let cp = -imag(i(vp1)) / (2 * pi * 2.42e9) / vm(sp1)
let cn = -imag(i(vn2)) / (2 * pi * 2.42e9) / vm(sn2)
let cp_ff = cp * 1e15
let cn_ff = cn * 1e15
let balance_ff = (cp - cn) * 1e15
let gain = vm(rfo3)
print cp_ff cn_ff balance_ff gain
.endc
.end
