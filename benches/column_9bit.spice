* PHASES AND MODE12 HELD LOW
* The phases feed only the logic, so they are held as digital lows. Their buffers have a bench of
* their own (phases).
vlow low_src 0 0
rmode low_src mode12 200
aphases [low_src low_src low_src low_src low_src low_src low_src low_src] [dph7 dph6 dph5 dph4 dph3 dph2 dph1 dph0] phase_low
.model phase_low adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

xcol vin rampc rampf vref vrefh ibias clk pd rst_n dph7 dph6 dph5 dph4 dph3 dph2 dph1 dph0 mode12
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 frac2 frac1 frac0 valid vdda vddd 0 column
