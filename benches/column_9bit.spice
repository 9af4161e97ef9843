* PHASES AND MODE12 HELD LOW
vlow low_src 0 0
rph7 low_src ph7 200
rph6 low_src ph6 200
rph5 low_src ph5 200
rph4 low_src ph4 200
rph3 low_src ph3 200
rph2 low_src ph2 200
rph1 low_src ph1 200
rph0 low_src ph0 200
rmode low_src mode12 200
xphases ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 dph7 dph6 dph5 dph4 dph3 dph2 dph1 dph0 vddd 0 column_phases

xcol vin rampc rampf vref vrefh ibias clk pd rst_n dph7 dph6 dph5 dph4 dph3 dph2 dph1 dph0 mode12
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 frac2 frac1 frac0 valid vdda vddd 0 column
