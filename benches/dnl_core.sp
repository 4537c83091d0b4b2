srx dnl_core: tail DAC steps of the drawn core alone, with its VBD diode and the coil's DC path
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/srx_core.sp
.include ../cells/srx_coil.sp

.param vdd=1.2

vsup vdd 0 {vdd}

* tank and core
* The DAC current is read in the core's VSS return. At DC the pair's current has no other way out.
xcoil outp outn vdd srx_coil
xcore outp outn tail b3 b2 b1 b0 dp dg4 dg3 dg2 dg1 dg0 vbd vss_core srx_core
vdac vss_core 0 0

* bank code 15
* With every bit on, the pull-downs hold the bank nodes. At code 0 they float at DC, and at ss_cold
* each operating point then takes ten times as long.
vb3 b3 0 {vdd}
vb2 b2 0 {vdd}
vb1 b1 0 {vdd}
vb0 b0 0 {vdd}

* pedestal on, DAC bits decoded from the swept code
* One DC sweep of the code, so every point starts from the one before.
vdp dp 0 {vdd}
vcode code 0 0
bdg4 dg4 0 v = {vdd} * floor((v(code) + 0.25) / 16)
bdg3 dg3 0 v = {vdd} * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
bdg2 dg2 0 v = {vdd} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
bdg1 dg1 0 v = {vdd} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
bdg0 dg0 0 v = {vdd} * (floor(v(code) + 0.25) - 2 * floor((v(code) + 0.25) / 2))

* VBD line with the devices and sizes of srx_bias: reference, 2 uA sink, VBA diode, 7.5 uA source
iref vdd iref 10u
xmref iref iref 0 0 sg13_lv_nmos w=5u l=8u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u
xmsink vba iref 0 0 sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpa vba vba vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpd vbd vba vdd vdd sg13_lv_pmos w=7.5u l=2u ng=2 as=2.55p ad=1.425p ps=16.36u pd=8.26u
xmnd vbd vbd 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
* Plain Newton fails from scratch at the cold corner, so the first point goes straight to gmin stepping.
option noopiter
dc vcode 0 31 1
let current = i(vdac)
if length(current) <> 32
  echo dnl_core: the sweep gave $&length(current) points, not 32
  quit 1
end

* every code's current, for the DNL in the post step
let code = 0
while code < 32
  let value = current[code] * 1e6
  echo dac_code{$&code}_ua = $&value
  let code = code + 1
end
.endc
.end
