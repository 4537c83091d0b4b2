* buffer and envelope detector, driven by a tank-like differential tone
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/srx_dsc.sp
.include ../../cells/srx_ed.sp
.param vdd=1.2
.param amp=0.05

vdd vdd 0 {vdd}

* bias stand-ins for VBS and VBE
ibs vdd vbs 10u
xdbs vbs vbs 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
ibe vdd vbe 2u
xdbe vbe vbe 0 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tank stand-in: 2.42 GHz tone from 400 ns, the tank's own capacitance is left out
vp sp vdd dc 0 sin(0 {amp/2} 2.42g 400n 0 0)
vn sn vdd dc 0 sin(0 {-amp/2} 2.42g 400n 0 0)
rp sp outp 10
rn sn outn 10

xdsc outp outn rfo vbs vdd 0 srx_dsc
xed rfo edo edr vbe vdd 0 srx_ed
* slicer input stand-in
cl1 edo 0 5f
cl2 edr 0 5f

.control
set num_threads=1
op
print v(rfo) v(edo) v(edr)
save v(outp) v(outn) v(rfo) v(edo) v(edr) vdd#branch
tran 5p 600n 0 5p
meas tran rfo_pp pp v(rfo) from=560n to=600n
let vin = v(outp)-v(outn)
let vsep = v(edo)-v(edr)
meas tran in_pp pp vin from=560n to=600n
meas tran sep_mv find vsep at=600n
meas tran idd avg i(vdd) from=100n to=400n
let gain = rfo_pp/in_pp
let sep = sep_mv*1000
let current = -idd*1e6
print gain sep current
.endc
.end
