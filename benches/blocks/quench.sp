* srx_phase with srx_aqg: quench timing, DAC window and ramp, in normal and CAL mode
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/srx_phase.sp
.include ../../cells/srx_aqg.sp
.include ../../cells/srx_slicer.sp
.param vdd=1.2
.csparam vdd={vdd}
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}

* 5 MHz quench clock through 50 ohm, rising at 100 ns, 300 ns and 500 ns
vq qd 0 pulse(0 {vdd} 100n 100p 100p 99.9n 200n)
rq qd qclk 50

* code 10110, VBA from a 2 uA diode like the one in srx_bias
vd1 one 0 {vdd}
xmba vba vba vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
iba vba 0 2u

* normal run, CAL low
vmp0 vdd vp0 0
vma0 vdd va0 0
xp0 qclk 0 one 0 one one 0 dp0 dg40 dg30 dg20 dg10 dg00 ramp0 sclk0 vp0 0 srx_phase
xa0 ramp0 tail0 vba vbd dp0 one 0 one one 0 va0 0 srx_aqg

* calibration run, CAL high
vmp1 vdd vp1 0
vma1 vdd va1 0
xp1 qclk one one 0 one one 0 dp1 dg41 dg31 dg21 dg11 dg01 ramp1 sclk1 vp1 0 srx_phase
xa1 ramp1 tail1 vba vbd dp1 one 0 one one 0 va1 0 srx_aqg

* DAC switch gates, w=2u l=0.13u a unit, pedestal as large as DG4
vsw sw 0 0.3
xgp0 sw dp0 sw 0 sg13_lv_nmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
xg40 sw dg40 sw 0 sg13_lv_nmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
xg30 sw dg30 sw 0 sg13_lv_nmos w=16u l=0.13u ng=8 as=3.4p ad=3.04p ps=22.68u pd=19.04u
xg20 sw dg20 sw 0 sg13_lv_nmos w=8u l=0.13u ng=4 as=1.76p ad=1.52p ps=12.68u pd=9.52u
xg10 sw dg10 sw 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=0.94p ad=0.76p ps=7.68u pd=4.76u
xg00 sw dg00 sw 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgp1 sw dp1 sw 0 sg13_lv_nmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
xg41 sw dg41 sw 0 sg13_lv_nmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
xg31 sw dg31 sw 0 sg13_lv_nmos w=16u l=0.13u ng=8 as=3.4p ad=3.04p ps=22.68u pd=19.04u
xg21 sw dg21 sw 0 sg13_lv_nmos w=8u l=0.13u ng=4 as=1.76p ad=1.52p ps=12.68u pd=9.52u
xg11 sw dg11 sw 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=0.94p ad=0.76p ps=7.68u pd=4.76u
xg01 sw dg01 sw 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pair stand-in on TAIL, sized for 0.49 V at 0.9 mA at tt, with the DAC as a 0.9 mA sink
xpa0 vdd vdd tail0 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xpb0 vdd vdd tail0 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
it0 tail0 0 0.9m
xpa1 vdd vdd tail1 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xpb1 vdd vdd tail1 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
it1 tail1 0 0.9m

* slicers as the SCLK load
ved ed 0 0.4
xs0 ed ed sclk0 dout0 vdd 0 srx_slicer
xs1 ed ed sclk1 dout1 vdd 0 srx_slicer

.control
set num_threads=1
tran 0.1n 650n
let half = vdd/2
let lo = 0.1*vdd
let hi = 0.9*vdd

* second period: QCLK rises, the ramp crosses mid-rail, the window opens, QCLK falls
meas tran tqr when v(qclk)=half rise=2
meas tran tqf when v(qclk)=half fall=2
meas tran trc when v(ramp0)=half rise=2
meas tran tdpr when v(dp0)=half rise=2
meas tran tdpf when v(dp0)=half fall=2
meas tran tg4r when v(dg40)=half rise=2
meas tran tg4f when v(dg40)=half fall=2
meas tran tckr when v(sclk0)=half rise=2
meas tran dpr1 when v(dp0)=lo rise=2
meas tran dpr9 when v(dp0)=hi rise=2
meas tran dpf9 when v(dp0)=hi fall=2
meas tran dpf1 when v(dp0)=lo fall=2
meas tran g4r1 when v(dg40)=lo rise=2
meas tran g4r9 when v(dg40)=hi rise=2
meas tran g4f9 when v(dg40)=hi fall=2
meas tran g4f1 when v(dg40)=lo fall=2
meas tran ramp_strobe find v(ramp0) at=tqf
meas tran ip avg i(vmp0) from=200n to=600n
meas tran ia avg i(vma0) from=200n to=600n
meas tran g3max max v(dg30) from=200n to=600n
meas tran g0max max v(dg00) from=200n to=600n

* calibration: DAC lines stay on, the ramp stays off, the slicer still strobes
meas tran cal_dp_min min v(dp1) from=150n to=650n
meas tran cal_dg4_min min v(dg41) from=150n to=650n
meas tran cal_dg3_max max v(dg31) from=150n to=650n
meas tran cal_ramp_max max v(ramp1) from=150n to=650n
meas tran cal_tckr when v(sclk1)=half rise=2
meas tran ip1 avg i(vmp1) from=200n to=600n
meas tran ia1 avg i(vma1) from=200n to=600n

let ramp_cross_ns = (trc - tqr)*1e9
let window_open_ns = (tdpr - tqr)*1e9
let window_close_ns = (tdpf - tqf)*1e9
let window_ns = (tdpf - tdpr)*1e9
let dg4_open_ns = (tg4r - tqr)*1e9
let dg4_close_ns = (tg4f - tqf)*1e9
let dp_rise_ns = (dpr9 - dpr1)*1e9
let dp_fall_ns = (dpf1 - dpf9)*1e9
let dg4_rise_ns = (g4r9 - g4r1)*1e9
let dg4_fall_ns = (g4f1 - g4f9)*1e9
let sclk_delay_ns = (tckr - tqf)*1e9
let ramp_at_strobe_v = ramp_strobe
let phase_ua = ip*1e6
let aqg_ua = ia*1e6
let supply_ua = (ip + ia)*1e6
let dg3_off_max_v = g3max
let dg0_off_max_v = g0max
print ramp_cross_ns window_open_ns window_close_ns window_ns dg4_open_ns dg4_close_ns
print dp_rise_ns dp_fall_ns dg4_rise_ns dg4_fall_ns sclk_delay_ns ramp_at_strobe_v
print phase_ua aqg_ua supply_ua dg3_off_max_v dg0_off_max_v

let cal_dp_min_v = cal_dp_min
let cal_dg4_min_v = cal_dg4_min
let cal_dg3_max_v = cal_dg3_max
let cal_ramp_max_v = cal_ramp_max
let cal_sclk_delay_ns = (cal_tckr - tqf)*1e9
let cal_supply_ua = (ip1 + ia1)*1e6
print cal_dp_min_v cal_dg4_min_v cal_dg3_max_v cal_ramp_max_v cal_sclk_delay_ns cal_supply_ua
.endc
.end
