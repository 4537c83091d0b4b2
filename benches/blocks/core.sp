srx core: critical DAC code and kicked start-up
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/srx_core.sp
.include ../../cells/srx_coil.sp

.param vdd=1.2

vsup vdd 0 {vdd}

* tank and core
xcoil outp outn vdd srx_coil
xcore outp outn tail b3 b2 b1 b0 dp dg4 dg3 dg2 dg1 dg0 vbd vsscore srx_core
vdac vsscore 0 0

* bank code 8, mid band
vb3 b3 0 {vdd}
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

* DAC code, set by the loops below
vdp dp 0 {vdd}
vdg4 dg4 0 0
vdg3 dg3 0 0
vdg2 dg2 0 0
vdg1 dg1 0 0
vdg0 dg0 0 0

* DAC bias line as srx_bias makes it
ibd vdd vbd 7.5u
xbd vbd vbd 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* LNA stand-in, a 450 uA cascode on OUTP
ilna vdd lnag 450u
xlnad lnag lnag 0 0 sg13_lv_nmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xlnam lnas lnag 0 0 sg13_lv_nmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xlnac outp vdd lnas 0 sg13_lv_nmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* buffer input stand-in, about 20 fF each side
* The ramp transconductor of srx_aqg is off here and left out.
xbufp outp 0 cap_cmim w=3.6u l=3.6u
xbufn outn 0 cap_cmim w=3.6u l=3.6u

* kick, 2 uA for 1 ns into OUTP and out of OUTN
ikick outn outp dc 0 ac 1 pulse(0 2u 1n 20p 20p 1n)

.options method=trap
.control
set num_threads=1
op
let vhi = v(vdd)
set high = "$&vhi"
setplot const
let vhi = $high
let conductance = vector(32) * 0
let count = vector(2)

* net differential conductance at the resonance, every DAC code
foreach level4 0 $high
  foreach level3 0 $high
    foreach level2 0 $high
      foreach level1 0 $high
        foreach level0 0 $high
          alter vdg4 dc = $level4
          alter vdg3 dc = $level3
          alter vdg2 dc = $level2
          alter vdg1 dc = $level1
          alter vdg0 dc = $level0
          ac lin 2001 2g 3g
          let admittance = 1 / (v(outp) - v(outn))
          let susceptance = imag(admittance)
          let real_part = real(admittance)
          meas ac fzero when susceptance=0 cross=1 > /dev/null
          meas ac gzero find real_part at=fzero > /dev/null
          let index = const.count[0]
          let const.conductance[$&index] = gzero
          let const.count[0] = index + 1
          destroy
        end
      end
    end
  end
end

* last code with positive net conductance
setplot const
let code = 0
let critical = -1
while code < 32
  if conductance[code] > 0
    let critical = code
  end
  let code = code + 1
end
let g_first_us = conductance[0] * 1e6
let g_last_us = conductance[31] * 1e6
echo g_code0_us = $&g_first_us
echo g_code31_us = $&g_last_us
echo code_critical = $&critical
if critical < 0 or critical > 30
  echo core: no conductance crossing inside the DAC range
  quit 1
end
let g_quiet = conductance[critical] * 1e6
let g_next = conductance[critical + 1] * 1e6
echo g_quiet_us = $&g_quiet
echo g_next_us = $&g_next

* kicked transients at the critical code and the two above it
* The amplitude is half the peak-to-peak, so the LNA's DC offset across the coil drops out. The run
* goes on to 1.5 us so that a code past critical has settled, and TAIL and the DAC current are read
* there against their operating point, which tells the pair's own compression from a tail that
* loses current on its 2f ripple.
let codes = critical + vector(3)
let amplitudes = vector(3) * 0 - 1
let settled = vector(3) * 0 - 1
let tail_low = vector(3)
let tail_high = vector(3)
let dac_dc = vector(3)
let dac_settled = vector(3)
let run = 0
while run < 3
  let value = codes[run]
  let bits = vector(5)
  let weight = 16
  let position = 0
  while position < 5
    let bits[position] = floor(value / weight) * vhi
    let value = value - floor(value / weight) * weight
    let weight = weight / 2
    let position = position + 1
  end
  let level = bits[0]
  alter vdg4 dc = $&level
  let level = bits[1]
  alter vdg3 dc = $&level
  let level = bits[2]
  alter vdg2 dc = $&level
  let level = bits[3]
  alter vdg1 dc = $&level
  let level = bits[4]
  alter vdg0 dc = $&level
  op
  let const.dac_dc[$&const.run] = i(vdac) * 1e6
  destroy
  tran 20p 1.5u 0 20p
  let differential = v(outp) - v(outn)
  meas tran highest max differential from=1.002u to=1.05u > /dev/null
  meas tran lowest min differential from=1.002u to=1.05u > /dev/null
  let const.amplitudes[$&const.run] = (highest - lowest) / 2 * 1000
  meas tran highest max differential from=1.4u to=1.45u > /dev/null
  meas tran lowest min differential from=1.4u to=1.45u > /dev/null
  let const.settled[$&const.run] = (highest - lowest) / 2 * 1000
  meas tran low min v(tail) from=1.4u to=1.45u > /dev/null
  meas tran high max v(tail) from=1.4u to=1.45u > /dev/null
  meas tran drawn avg i(vdac) from=1.4u to=1.45u > /dev/null
  let const.tail_low[$&const.run] = low
  let const.tail_high[$&const.run] = high
  let const.dac_settled[$&const.run] = drawn * 1e6
  destroy
  setplot const
  let run = run + 1
end
let index = 0
while index < 3
  let code = codes[index]
  let late = amplitudes[index]
  let final = settled[index]
  let low = tail_low[index]
  let high = tail_high[index]
  let before = dac_dc[index]
  let after = dac_settled[index]
  echo code $&code: amp_1us_mv = $&late settled_mv = $&final tail_v = $&low to $&high dac_ua = $&before at rest, $&after settled
  let index = index + 1
end
let amp_quiet = amplitudes[0]
let amp_next = amplitudes[1]
echo amp_quiet_mv = $&amp_quiet
echo amp_next_mv = $&amp_next
.endc
.end
