* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref_src 0 0.5
vrefh vrefh_src 0 0.51875
rref vref_src vref 200
rrefh vrefh_src vrefh 200
* The bias input is fed from its own supply, so VDDA's current excludes it.
vbiassup ibias_sup 0 {vdd}
ibias ibias_sup ibias 5u
rbias ibias_sup ibias 10meg

* TIMED SOURCES
rstair stair_src rampc 200
rfine fine_src rampf 200
rpixel pixel_src vin 20k
cpixel vin 0 2p
vclk clk_src 0 pulse(0 {vddd} 0 200p 200p 4.8n 10n)
rclk clk_src clk 200
rpd pd_src pd 200
rrst rst_src rst_n 200

* OUTPUT LOADS
xl8 code8 0 0 vddd vddd l8 sky130_fd_sc_hd__inv_1
xl7 code7 0 0 vddd vddd l7 sky130_fd_sc_hd__inv_1
xl6 code6 0 0 vddd vddd l6 sky130_fd_sc_hd__inv_1
xl5 code5 0 0 vddd vddd l5 sky130_fd_sc_hd__inv_1
xl4 code4 0 0 vddd vddd l4 sky130_fd_sc_hd__inv_1
xl3 code3 0 0 vddd vddd l3 sky130_fd_sc_hd__inv_1
xl2 code2 0 0 vddd vddd l2 sky130_fd_sc_hd__inv_1
xl1 code1 0 0 vddd vddd l1 sky130_fd_sc_hd__inv_1
xl0 code0 0 0 vddd vddd l0 sky130_fd_sc_hd__inv_1
xlf2 frac2 0 0 vddd vddd lf2 sky130_fd_sc_hd__inv_1
xlf1 frac1 0 0 vddd vddd lf1 sky130_fd_sc_hd__inv_1
xlf0 frac0 0 0 vddd vddd lf0 sky130_fd_sc_hd__inv_1
xlv valid 0 0 vddd vddd lv sky130_fd_sc_hd__inv_1
