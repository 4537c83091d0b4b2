SRX input match, S11 from 50 ohm across the band
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/srx_bias.sp
.include ../cells/srx_lna.sp
.include ../cells/srx_coil.sp
.include ../cells/srx_core.sp
.include ../cells/srx_presc.sp
.include board.sp
.param vdd=1.2

* supply and reference
vsup vdd 0 {vdd}
iref vdd iref 10u

* 50 ohm port through the board's Lg
vport emf 0 dc 0 ac 1
xboard emf rfin srx_board
xbias iref vbl vbd vba vbs vbe vdd 0 srx_bias
xlna rfin vbl len outp vdd 0 srx_lna
rlen vdd len 1k

* tank at bank code 1000, DAC at code 0 with the pedestal on
* Code 0 lies below critical at every corner. Past critical the tank's conductance is negative and
* the operating point that AC linearises is one that the circuit never rests at.
xcoil outp outn vdd srx_coil
xcore outp outn tail b3 b2 b1 b0 dp dg4 dg3 dg2 dg1 dg0 vbd 0 srx_core
xpresc outp outn tune fdiv vdd 0 srx_presc
rtune tune 0 1k
cfdiv fdiv 0 5f
rb3 vdd b3 1k
rb2 b2 0 1k
rb1 b1 0 1k
rb0 b0 0 1k
rdp vdd dp 1k
rdg4 dg4 0 1k
rdg3 dg3 0 1k
rdg2 dg2 0 1k
rdg1 dg1 0 1k
rdg0 dg0 0 1k

.control
set num_threads=1
set wr_singlescale
op
ac lin 26 2.36e9 2.485e9
let zin = v(xboard.n1) / ((v(emf) - v(xboard.n1)) / 50)
wrdata s11_zin.txt real(zin) imag(zin)
.endc
.end
