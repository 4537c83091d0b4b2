SRX LNA, bias current and transconductance into the tank
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/srx_bias.sp
.include ../../cells/srx_lna.sp
.include ../../cells/srx_coil.sp

.param vdd=1.2
.param fc=2.42e9
.param lg=13.5n
.param rlg={6.2832*fc*lg/40}

* supply and reference
vsup vdd 0 {vdd}
iref vdd iref 10u

* 50 ohm port and off-chip Lg with Q 40
vport src 0 dc 0 ac 1
rport src port 50
lg port lgs {lg}
rlg lgs rfin {rlg}

xbias iref vbl vbd vba vbs vbe vdd 0 srx_bias
xlna rfin vbl vdd drain vdd 0 srx_lna
vout outp drain 0

* tank, with cap_cmim standing in for the core
xcoil outp outn vdd srx_coil
xtankp outp 0 cap_cmim w=44u l=44u
xtankn outn 0 cap_cmim w=44u l=44u

.control
set num_threads=1
op
let lna_id_ua = i(vout)*1e6
let vgate_v = v(xlna.gate)
let vdrain_v = v(xlna.drain)
let vbl_v = v(vbl)
print lna_id_ua vgate_v vdrain_v vbl_v

* gate gain against the port voltage, transconductance against the port EMF
ac lin 3 2.40e9 2.44e9
let gate_gain_port = mag(v(xlna.gate))/mag(v(port))
let gm_port = mag(i(vout))*1e3
meas ac gate_gain find gate_gain_port at=2.42e9
meas ac gm_port_ua_per_mv find gm_port at=2.42e9

* -60 dBm available from 50 ohm is 632 uV peak EMF
let iout_60dbm_ua = gm_port_ua_per_mv*0.632
let idiff_60dbm_ua = iout_60dbm_ua/2
print gate_gain gm_port_ua_per_mv iout_60dbm_ua idiff_60dbm_ua
.endc
.end
