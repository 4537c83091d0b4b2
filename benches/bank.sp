SRX tuning bank: tank resonance at each of the 16 bank codes
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/srx_bias.sp
.include ../cells/srx_lna.sp
.include ../cells/srx_coil.sp
.include ../cells/srx_core.sp
.include ../cells/srx_dsc.sp
.include ../cells/srx_presc.sp
.include board.sp
.param vdd=1.2

vsup vdd 0 {vdd}
iref vdd iref 10u
xbias iref vbl vbd vba vbs vbe vdd 0 srx_bias

* the tank's loads: LNA with its quiet 50 ohm port, the buffer and the prescaler, off
vport emf 0 dc 0
xboard emf rfin srx_board
xlna rfin vbl len outp vdd 0 srx_lna
rlen vdd len 1k
xcoil outp outn vdd srx_coil
xcore outp outn tail b3 b2 b1 b0 dp dg4 dg3 dg2 dg1 dg0 vbd 0 srx_core
xdsc outp outn rfo vbs vdd 0 srx_dsc
cdet rfo 0 15f
xpresc outp outn tune fdiv vdd 0 srx_presc
rtune tune 0 1k
cfdiv fdiv 0 5f

* bank code from the loop below, DAC at code 16 with the pedestal through 1 kohm
vb3 b3s 0 0
rb3 b3s b3 1k
vb2 b2s 0 0
rb2 b2s b2 1k
vb1 b1s 0 0
rb1 b1s b1 1k
vb0 b0s 0 0
rb0 b0s b0 1k
rdp vdd dp 1k
rdg4 vdd dg4 1k
rdg3 dg3 0 1k
rdg2 dg2 0 1k
rdg1 dg1 0 1k
rdg0 dg0 0 1k

* impedance probe, 1 A into OUTP and out of OUTN
iprobe outn outp dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
op
let vhi = v(vdd)
set high = "$&vhi"
setplot const
let count = vector(2)

* bank codes in order, bit 3 outermost
foreach level3 0 $high
  foreach level2 0 $high
    foreach level1 0 $high
      foreach level0 0 $high
        alter vb3 dc = $level3
        alter vb2 dc = $level2
        alter vb1 dc = $level1
        alter vb0 dc = $level0
        ac lin 801 2.0g 2.8g
        let zd = v(outp) - v(outn)
        let index = const.count[0]
        wrdata bank{$&index}.txt real(zd) imag(zd)
        let const.count[0] = index + 1
        destroy
      end
    end
  end
end
.endc
.end
