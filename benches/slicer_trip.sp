* slicer_trip: EDO minus EDR that trips srx_slicer at the strobe, EDR at the detector's rest level

* supply
vdd vdd 0 {vdd}
.csparam vdd={vdd}

* detector and replica outputs: followers as in srx_ed, gates at 0.75 VDD, 4 uA sinks, C_ED
vgr gr 0 {0.75*vdd}
vpre gp gr pwl(0 -0.05 30n -0.05 31n 0)
vgo go gp dc 0
xfo vdd go edo 0 sg13_lv_nmos w=20u l=0.26u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xfr vdd gr edr 0 sg13_lv_nmos w=20u l=0.26u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
iso edo 0 dc 4u
isr edr 0 dc 4u
xco edo 0 cap_cmim w=36u l=36u
xcr edr 0 cap_cmim w=36u l=36u

* SCLK from an inverter like srx_phase's, a strobe at 5 ns to clear DOUT and the one measured at 230 ns
vqclk qclks 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 25n 0 25.1n {vdd} 230n {vdd} 230.1n 0)
rqclk qclks qclk 50
xkn sclk qclk 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkp sclk qclk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwck sclk 0 cparasitic c=10f

xslicer edo edr sclk dout vdd 0 srx_slicer

* DOUT into a logic input
xln doutb dout 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlp doutb dout vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwdout dout 0 cparasitic c=5f

.options method=gear
.control
set num_threads=1
save v(edo) v(edr) v(sclk) v(dout)
setplot const
let half = vdd/2
let dpre = 0
let dend = 0
let snow = 0
let lo = 0
let hi = 0.08
let slo = 0
let shi = 0
let cleared = 1
let count = 0

* The first strobe sees EDO 50 mV low, so DOUT starts every run low, and the second one, 40 ns before
* the read, decides on the level under test. The bisection halves the gate step of the EDO follower.
while count < 10
  let mid = (lo + hi) / 2
  alter vgo dc = $&mid
  tran 0.1n 270n
  meas tran tck when v(sclk)=$&half rise=2
  meas tran dpre find v(dout) at=225n
  meas tran dend find v(dout) at=269n
  let vsep = v(edo) - v(edr)
  meas tran sep find vsep at=tck
  let const.dpre = dpre
  let const.dend = dend
  let const.snow = sep
  setplot const
  destroy all
  if dpre > half
    let cleared = 0
  end
  if dend > half
    let hi = mid
    let shi = snow
  else
    let lo = mid
    let slo = snow
  end
  let count = count + 1
end

* a trip at either end of the range, or a strobe that never cleared DOUT, leaves no figure
if lo > 0
  if hi < 0.08
    if cleared > 0
      let trip_mv = (slo + shi) / 2 * 1000
      print trip_mv
    end
  end
end
.endc
.end
