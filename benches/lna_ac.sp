srx lna_ac: the LNA alone at 2.42 GHz, its gain and S11 from the 50 ohm port and its capacitance on OUTP
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/srx_lna.sp
.include board.sp

.param vdd=1.2

vsup vdd 0 {vdd}

* VBL line with the devices and sizes of srx_bias: reference, 2 uA sink, VBA diode, 8 uA source, diode pair
iref vdd iref 10u
xmref iref iref 0 0 sg13_lv_nmos w=5u l=8u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u
xmsink vba iref 0 0 sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpa vba vba vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpl vbl vba vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmnl0 vbl vbl 0 0 sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnl1 vbl vbl 0 0 sg13_lv_nmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcvbl vbl 0 cap_cmim w=25.8u l=25.8u

* 50 ohm port through the board's Lg, cascode on through 1 kohm as srx_phase drives it
vport emf 0 dc 0 ac 1
xboard emf rfin srx_board
xlna rfin vbl len outp vdd 0 srx_lna
rlen vdd len 1k

* tank at resonance, seen from OUTP
* The tank's capacitance cancels the coil at 2.42 GHz, so OUTP sees the half coil's loss alone
* (Q 12 x 2 pi x 2.42 GHz x 1.5 nH = 274 ohm), and the coil's DC path to VDD.
rtank vdd outp 274
iprobe 0 outp dc 0 ac 0

.control
set num_threads=1
op
ac lin 1 2.42e9 2.42e9
* gain against the port's available voltage, half the EMF
let gain = db(v(outp) / 0.5)
let zin = v(xboard.n1) / ((v(emf) - v(xboard.n1)) / 50)
let s11 = db((zin - 50) / (zin + 50))
echo "lna_gain_db = $&gain"
echo "lna_s11_db = $&s11"

* capacitance on OUTP, 1 A into OUTP with the port quiet
* The load is a plain resistor, so the imaginary part of the admittance is the LNA's alone.
alter vport acmag = 0
alter iprobe acmag = 1
ac lin 1 2.42e9 2.42e9
let cout = imag(1 / v(outp)) / (2 * pi * 2.42e9) * 1e15
echo "outp_cap_ff = $&cout"
.endc
.end
