* tank side of rictanktrim: core, tail DAC, varactor, band bank, detector, comparator, buffer

.subckt vco P M VTUNE IREF VREF EN T0 T1 T2 T3 T4 B0 B1 B2 B3 B4 CLK ABOVE OUTP OUTM VDD VSS
xload P M VTUNE IREF VREF B0 B1 B2 B3 B4 CLK ABOVE OUTP OUTM VDD VSS vco_load

* core and tail
xcore P M TAIL VBN IBN VDD VSS vco_core
xdac TAIL IBN IREF VBN EN T0 T1 T2 T3 T4 B3 B4 VDD VSS tail_dac
.ends

* everything on the tank but the core, the coil is outside on P and M
.subckt vco_load P M VTUNE IREF VREF B0 B1 B2 B3 B4 CLK ABOVE OUTP OUTM VDD VSS
xvaractor P M VTUNE VSS varactor
xbank P M B0 B1 B2 B3 B4 VDD VSS band_bank

* estimated wiring between the drawn blocks, defined by the configuration (spice/tank_wiring_extracted.spice)
xwire P M VSS tank_wiring

* amplitude sensing
xdetector P M VREF IREF DET REP VDD VSS amp_detector
xcomparator DET REP CLK ABOVE VDD VSS strongarm

* output to the divider
xbuffer P M OUTP OUTM IREF VDD VSS cml_buffer
.ends
