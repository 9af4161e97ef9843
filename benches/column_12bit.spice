* PHASES
* PHk is CLK delayed by k eighths of a clock, driven as digital events into the logic (the phases'
* own bench shows their buffers). PH4 to PH7 are PH0 to PH3 inverted, since CLK has a 50% duty, so
* that no delay spans a clock edge. They lead the column's CLK by its buffer, common to all phases.
* XSPICE gates need a delay above zero, so every phase carries 1 ps more than its share.
aclock [clk_src] [clock_event] clock_bridge
aph0 clock_event dph0 phase0
aph1 clock_event dph1 phase1
aph2 clock_event dph2 phase2
aph3 clock_event dph3 phase3
aph4 clock_event dph4 phase4
aph5 clock_event dph5 phase5
aph6 clock_event dph6 phase6
aph7 clock_event dph7 phase7
.model clock_bridge adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model phase0 d_buffer rise_delay=1p fall_delay=1p
.model phase1 d_buffer rise_delay=1.251n fall_delay=1.251n
.model phase2 d_buffer rise_delay=2.501n fall_delay=2.501n
.model phase3 d_buffer rise_delay=3.751n fall_delay=3.751n
.model phase4 d_inverter rise_delay=1p fall_delay=1p
.model phase5 d_inverter rise_delay=1.251n fall_delay=1.251n
.model phase6 d_inverter rise_delay=2.501n fall_delay=2.501n
.model phase7 d_inverter rise_delay=3.751n fall_delay=3.751n

* MODE12 HIGH
vmode mode_src 0 {vddd}
rmode mode_src mode12 200

xcol vin rampc rampf vref vrefh ibias clk pd rst_n dph7 dph6 dph5 dph4 dph3 dph2 dph1 dph0 mode12
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 frac2 frac1 frac0 valid vdda vddd 0 column
