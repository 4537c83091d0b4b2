SRX bias lines, voltages and branch currents
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/srx_bias.sp
.include ../../cells/srx_lna.sp
.include ../../cells/srx_coil.sp

.param vdd=1.2

* supplies, the bias block on its own
vsup vdd 0 {vdd}
vsupb vddb 0 {vdd}
iref 0 iref 10u

xbias iref vbl vbd vba vbs vbe vddb 0 srx_bias

* VBL loaded by the LNA, its input terminated in 50 ohm
xlna rfin vbl vdd drain vdd 0 srx_lna
rport rfin 0 50
vlna outp drain 0
xcoil outp outn vdd srx_coil

* unit copies of each line at typical drain voltages
vcd cd 0 0.4
xcd cd vbd 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vcs cs 0 0.5
xcs cs vbs 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vce ce 0 0.3
xce ce vbe 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vca ca 0 0.4
xca ca vba vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set num_threads=1
op

* line voltages
let vbl_v = v(vbl)
let vbd_v = v(vbd)
let vba_v = v(vba)
let vbs_v = v(vbs)
let vbe_v = v(vbe)
let viref_v = v(iref)
print vbl_v vbd_v vba_v vbs_v vbe_v viref_v

* diode currents in the bias block
let ibl_ua = (@n.xbias.xmnl0.nsg13_lv_nmos[ids] + @n.xbias.xmnl1.nsg13_lv_nmos[ids])*1e6
let ibd_ua = @n.xbias.xmnd.nsg13_lv_nmos[ids]*1e6
let iba_ua = @n.xbias.xmpa.nsg13_lv_pmos[ids]*1e6
let ibs_ua = @n.xbias.xmns.nsg13_lv_nmos[ids]*1e6
let ibe_ua = @n.xbias.xmne.nsg13_lv_nmos[ids]*1e6
print ibl_ua ibd_ua iba_ua ibs_ua ibe_ua

* what the clients receive
let lna_id_ua = i(vlna)*1e6
let copy_vbd_ua = -i(vcd)*1e6
let copy_vbs_ua = -i(vcs)*1e6
let copy_vbe_ua = -i(vce)*1e6
let copy_vba_ua = i(vca)*1e6
print lna_id_ua copy_vbd_ua copy_vbs_ua copy_vbe_ua copy_vba_ua

* block current, IREF included
let bias_total_ua = -i(vsupb)*1e6 + 10
print bias_total_ua
.endc
.end
