* srx_top: super-regenerative OOK front end
.subckt srx_top RFIN QCLK IREF CAL B3 B2 B1 B0 D4 D3 D2 D1 D0 DOUT TUNE FDIV VDD VSS
xbias IREF vbl vbd vba vbs vbe VDD VSS srx_bias
xlna RFIN vbl len outp VDD VSS srx_lna
xcoil outp outn VDD srx_coil
xcore outp outn tail B3 B2 B1 B0 dp dg4 dg3 dg2 dg1 dg0 vbd VSS srx_core
xaqg ramp tail vba vbd dp D4 D3 D2 D1 D0 VDD VSS srx_aqg
xdsc outp outn rfo vbs VDD VSS srx_dsc
xed rfo edo edr vbe VDD VSS srx_ed
xslicer edo edr sclk DOUT VDD VSS srx_slicer

xphase QCLK CAL D4 D3 D2 D1 D0 dp dg4 dg3 dg2 dg1 dg0 ramp sclk len VDD VSS srx_phase
xpresc outp outn TUNE FDIV VDD VSS srx_presc

* wires between blocks
xwp outp VSS cparasitic c=8f
xwn outn VSS cparasitic c=8f
xwt tail VSS cparasitic c=5f
xwr ramp VSS cparasitic c=4f
xwo rfo VSS cparasitic c=4f
xwe edo VSS cparasitic c=3f
xwf edr VSS cparasitic c=3f
xwc sclk VSS cparasitic c=6f
xwl len VSS cparasitic c=8f
xwd dp VSS cparasitic c=6f
xwg4 dg4 VSS cparasitic c=6f
xwg3 dg3 VSS cparasitic c=5f
xwg2 dg2 VSS cparasitic c=5f
xwg1 dg1 VSS cparasitic c=5f
xwg0 dg0 VSS cparasitic c=5f
xwu TUNE VSS cparasitic c=4f
xwv FDIV VSS cparasitic c=3f
.ends srx_top
