* decision threshold with the real quench timing: tank tone, buffer, detector, slicer, phase logic
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/srx_bias.sp
.include ../../cells/srx_phase.sp
.include ../../cells/srx_aqg.sp
.include ../../cells/srx_dsc.sp
.include ../../cells/srx_ed.sp
.include ../../cells/srx_slicer.sp
.param vdd=1.2
.param tau=1.3n
.csparam vdd={vdd}
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref vbl vbd vba vbs vbe vdd 0 srx_bias

* QCLK through 50 ohm, high from the start with the DAC window open, strobe at 60 ns
vq qd 0 pwl(0 {vdd} 60n {vdd} 60.1n 0)
rq qd qclk 50

* phase logic and ramp at code 10110, DAC switch gates as in the core, pair stand-in on TAIL
vone one 0 {vdd}
xphase qclk 0 one 0 one one 0 dp dg4 dg3 dg2 dg1 dg0 ramp sclk len vdd 0 srx_phase
xaqg ramp tail vba vbd dp one 0 one one 0 vdd 0 srx_aqg
vtail tail 0 0.5
vsw sw 0 0.3
xgp sw dp sw 0 sg13_lv_nmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
xg4 sw dg4 sw 0 sg13_lv_nmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
xg3 sw dg3 sw 0 sg13_lv_nmos w=16u l=0.13u ng=8 as=3.4p ad=3.04p ps=22.68u pd=19.04u
xg2 sw dg2 sw 0 sg13_lv_nmos w=8u l=0.13u ng=4 as=1.76p ad=1.52p ps=12.68u pd=9.52u
xg1 sw dg1 sw 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=0.94p ad=0.76p ps=7.68u pd=4.76u
xg0 sw dg0 sw 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tank stand-in
* The tone holds its amplitude until the pedestal line falls after the strobe, then dies with the
* loaded tank's time constant (2 R C of 440 ohm and 1.44 pF). With vfall at 0 it runs on, which
* gives the static threshold.
vamp amp 0 dc 0
vfall fall 0 dc 1
balive alive0 0 v = (v(dp) < {vdd}/2 && v(fall) > 0.5) ? 0 : 1
ralive alive0 alive 1k
calive alive 0 {tau/1k}
bp sp vdd v = v(amp)/2 * v(alive) * sin(6.283185307*2.42e9*time)
bn sn vdd v = -v(amp)/2 * v(alive) * sin(6.283185307*2.42e9*time)
rp sp outp 100
rn sn outn 100

xdsc outp outn rfo vbs vdd 0 srx_dsc
xed rfo edo edr vbe vdd 0 srx_ed
xsl edo edr sclk dout vdd 0 srx_slicer
xwe edo 0 cparasitic c=3f
xwr edr 0 cparasitic c=3f
cl dout 0 10f

.control
set num_threads=1
setplot const
let half = vdd/2
let stop = 90n
let result = vector(6)
let dnow = 0
let snow = 0
let slo = 0
let shi = 0

* bisection on the tank amplitude, static then falling
let pass = 0
while pass < 2
  alter vfall dc = $&pass
  let lo = 0.02
  let hi = 0.1
  let count = 0
  while count < 8
    let mid = (lo + hi)/2
    alter vamp dc = $&mid
    tran 10p $&stop 0 10p
    meas tran tck when v(sclk)=$&half rise=1
    meas tran dend find v(dout) at=$&stop
    let vsep = v(edo) - v(edr)
    meas tran sep find vsep at=$&tck
    let const.dnow = dend
    let const.snow = sep
    setplot const
    destroy all
    if dnow > half
      let hi = mid
      let shi = snow
    else
      let lo = mid
      let slo = snow
    end
    let count = count + 1
  end
  let result[3*pass] = (lo + hi)/2
  let result[3*pass + 1] = (slo + shi)/2
  let pass = pass + 1
end
let amp_static_mv = result[0]*1e3
let sep_static_mv = result[1]*1e3
let amp_falling_mv = result[3]*1e3
let sep_falling_mv = result[4]*1e3
let r1_cost_mv = sep_falling_mv - sep_static_mv
print amp_static_mv sep_static_mv amp_falling_mv sep_falling_mv r1_cost_mv
.endc
.end
