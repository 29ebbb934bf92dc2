* tank side of rictanktrim: core, tail DAC, varactor, band bank, detector, comparator, buffer

.subckt vco P M VTUNE IREF VREF EN T0 T1 T2 T3 T4 B0 B1 B2 B3 B4 CLK ABOVE OUTP OUTM VDD VSS

* tank, the coil is outside on P and M
xvaractor P M VTUNE VSS varactor
xbank P M B0 B1 B2 B3 B4 VDD VSS band_bank

* band centring, the first capacitance to give up when the core grows
xfixed P M cap_cmim w=3.05u l=3.05u

* estimated tank wiring, 30 fF differential
xwire_p P VSS cparasitic c=60f
xwire_m M VSS cparasitic c=60f

* core and tail
xcore P M TAIL VBN IBN VDD VSS vco_core
xdac TAIL IBN IREF VBN EN T0 T1 T2 T3 T4 VDD VSS tail_dac

* amplitude sensing
xdetector P M VREF IREF DET REP VDD VSS amp_detector
xcomparator DET REP CLK ABOVE VDD VSS strongarm

* output to the divider
xbuffer P M OUTP OUTM IREF VDD VSS cml_buffer
.ends
