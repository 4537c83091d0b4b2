SRX ed_transfer: EDO minus EDR at the strobe for a one-level tone at RFO, srx_ed alone
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/srx_ed.sp

.param vdd=1.2
.param amp=0.2

vsup vdd 0 {vdd}

* VBE line with the devices and sizes of srx_bias: reference, 2 uA sink, VBA diode, 2 uA source, line diode
iref vdd iref 10u
xmref iref iref 0 0 sg13_lv_nmos w=5u l=8u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u
xmsink vba iref 0 0 sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpa vba vba vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpe vbe vba vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmne vbe vbe 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xce vbe 0 cap_cmim w=25.8u l=25.8u

* RFO through the buffer's 2.6 kohm, the tone starting at 5 ns
vtone tone vdd dc 0 sin(0 {amp} 2.42g 5n 0 0)
rrfo tone rfo 2.6k

xed rfo edo edr vbe vdd 0 srx_ed

* slicer input pair's gates
xlo vdd edo vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xlr vdd edr vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set num_threads=1
save v(edo) v(edr)
tran 20p 25n 0 20p
let sep = v(edo) - v(edr)
meas tran sep_rest find sep at=5n
meas tran sep_strobe find sep at=25n
let one_mv = (sep_strobe - sep_rest) * 1000
print one_mv
.endc
.end
