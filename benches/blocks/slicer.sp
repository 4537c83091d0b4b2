* srx_slicer: built-in threshold at two common modes, and the hold over the quench
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../cells/srx_slicer.sp
.param vdd=1.2
.param slope=0.5m
.csparam vdd={vdd}
.csparam slope={slope}
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}

* strobes every 200 ns from 150 ns, SCLK high 100 ns
vck ckd 0 pulse(0 {vdd} 150n 100p 100p 99.9n 200n)
rck ckd sclk 50

* EDO - EDR climbs from -10 mV by 0.5 mV a strobe
* Each input is a follower stand-in, 3.4 kohm of rppd and 1.5 pF, like a 10 uA follower.
.param tstep=200n
vdif dif 0 pwl(0 -10m 28u '-10m+28u/tstep*slope')
bo3 eo3 0 v=0.3+v(dif)/2
br3 er3 0 v=0.3-v(dif)/2
bo5 eo5 0 v=0.5+v(dif)/2
br5 er5 0 v=0.5-v(dif)/2
xro3 eo3 edo3 0 rppd w=0.5u l=6.3u b=0
xrr3 er3 edr3 0 rppd w=0.5u l=6.3u b=0
xro5 eo5 edo5 0 rppd w=0.5u l=6.3u b=0
xrr5 er5 edr5 0 rppd w=0.5u l=6.3u b=0
xco3 edo3 0 cap_cmim w=31.6u l=31.6u
xcr3 edr3 0 cap_cmim w=31.6u l=31.6u
xco5 edo5 0 cap_cmim w=31.6u l=31.6u
xcr5 edr5 0 cap_cmim w=31.6u l=31.6u

* slicers at 0.3 V and 0.5 V common mode, each with its own supply meter
vm3 vdd vdd3 0
vm5 vdd vdd5 0
xs3 edo3 edr3 sclk dout3 vdd3 0 srx_slicer
xs5 edo5 edr5 sclk dout5 vdd5 0 srx_slicer
xl3 dout3 0 cparasitic c=20f
xl5 dout5 0 cparasitic c=20f

.control
set num_threads=1
tran 1n 28u
let half = vdd/2

* first strobe that reads a one, threshold between it and the strobe before
meas tran t3 when v(dout3)=half rise=1
meas tran t5 when v(dout5)=half rise=1
let k3 = floor((t3 - 150n)/200n)
let k5 = floor((t5 - 150n)/200n)
let vth3 = -10m + (150n + k3*200n)*slope/200n - slope/2
let vth5 = -10m + (150n + k5*200n)*slope/200n - slope/2
let dly3 = t3 - (150n + k3*200n)
let dly5 = t5 - (150n + k5*200n)

* DOUT through the quench and reset phases on either side of the decision
let tlo3 = t3 - 10n
let thi3 = t3 + 10n
meas tran low3 max v(dout3) from=1u to=tlo3
meas tran high3 min v(dout3) from=thi3 to=28u
let tlo5 = t5 - 10n
let thi5 = t5 + 10n
meas tran low5 max v(dout5) from=1u to=tlo5
meas tran high5 min v(dout5) from=thi5 to=28u

meas tran i3 avg i(vm3) from=1u to=28u
meas tran i5 avg i(vm5) from=1u to=28u

let vth_mv_cm300 = vth3*1e3
let vth_mv_cm500 = vth5*1e3
let vth_mv = vth_mv_cm300
if vth_mv_cm500 < vth_mv
  let vth_mv = vth_mv_cm500
end
let vth_max_mv = vth_mv_cm300
if vth_mv_cm500 > vth_max_mv
  let vth_max_mv = vth_mv_cm500
end
let delay_ns_cm300 = dly3*1e9
let delay_ns_cm500 = dly5*1e9
let dout_low_max = max(low3, low5)
let dout_high_min = min(high3, high5)
let current_ua_cm300 = i3*1e6
let current_ua_cm500 = i5*1e6
print vth_mv vth_max_mv vth_mv_cm300 vth_mv_cm500 delay_ns_cm300 delay_ns_cm500 dout_low_max dout_high_min current_ua_cm300 current_ua_cm500
.endc
.end
