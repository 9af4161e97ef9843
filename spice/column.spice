* rajramp-column: one ADC column, analog blocks with the control logic as RTL through d_cosim

.subckt column VIN RAMPC RAMPF VREF VREFH IBIAS CLK PD RST_N
+ CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID VDDA VDDD VSS

* ANALOG
xbias IBIAS pd_a fast vbp vbn VDDA VSS bias
xsh VIN x1 x2 g1 g2 VREF trk cnv pin VDDA VSS sh
xramp RAMPC RAMPF VREF VREFH x1 x2 lock VDDA VSS rampnet
xcmp1 g1 VREF az pd_a vbp vbn cmp1 VDDA VSS cmp
xcmp2 g2 VREF az pd_a vbp vbn cmp2 VDDA VSS cmp

* WIRE LOADS
* X runs from rampnet past both sampling caps, about 40 um of metal 2
cwx1 x1 VSS 4f
cwx2 x2 VSS 4f
cwg1 g1 VSS 1f
cwg2 g2 VSS 1f
* bias lines run the column height to both comparators
cwvbp vbp VSS 8f
cwvbn vbn VSS 8f
cwaz az VSS 3f
cwpd pd_a VSS 4f
cwlock lock VSS 2f
cwtrk trk VSS 2f
cwcnv cnv VSS 2f
cwpin pin VSS 2f
cwfast fast VSS 1f

* COMPARATOR OUTPUTS INTO LOGIC
xbc1 cmp1 VSS VSS VDDD VDDD c1 sky130_fd_sc_hd__buf_1
xbc2 cmp2 VSS VSS VDDD VDDD c2 sky130_fd_sc_hd__buf_1
xbclk CLK VSS VSS VDDD VDDD clk_b sky130_fd_sc_hd__buf_2
xbpd PD VSS VSS VDDD VDDD pd_b sky130_fd_sc_hd__buf_2
xbrst RST_N VSS VSS VDDD VDDD rst_b sky130_fd_sc_hd__buf_2
ain [clk_b rst_b pd_b c1 c2] [dclk drst dpd dc1 dc2] column_in

* CONTROL LOGIC
actrl [dclk drst dpd dc1 dc2]
+ [dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dvalid dtrk dcnv dpin daz dlock dpda dfast]
+ column_ctrl
.model column_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/column_ctrl.vvp"] delay=300p

* LOGIC OUTPUTS THROUGH KIT BUFFERS
aout [dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dvalid dtrk dcnv dpin daz dlock dpda dfast]
+ [lcode8 lcode7 lcode6 lcode5 lcode4 lcode3 lcode2 lcode1 lcode0 lvalid ltrk lcnv lpin laz llock lpda lfast]
+ column_out
xbo8 lcode8 VSS VSS VDDD VDDD CODE8 sky130_fd_sc_hd__buf_2
xbo7 lcode7 VSS VSS VDDD VDDD CODE7 sky130_fd_sc_hd__buf_2
xbo6 lcode6 VSS VSS VDDD VDDD CODE6 sky130_fd_sc_hd__buf_2
xbo5 lcode5 VSS VSS VDDD VDDD CODE5 sky130_fd_sc_hd__buf_2
xbo4 lcode4 VSS VSS VDDD VDDD CODE4 sky130_fd_sc_hd__buf_2
xbo3 lcode3 VSS VSS VDDD VDDD CODE3 sky130_fd_sc_hd__buf_2
xbo2 lcode2 VSS VSS VDDD VDDD CODE2 sky130_fd_sc_hd__buf_2
xbo1 lcode1 VSS VSS VDDD VDDD CODE1 sky130_fd_sc_hd__buf_2
xbo0 lcode0 VSS VSS VDDD VDDD CODE0 sky130_fd_sc_hd__buf_2
xbov lvalid VSS VSS VDDD VDDD VALID sky130_fd_sc_hd__buf_2
xbtrk ltrk VSS VSS VDDD VDDD trk sky130_fd_sc_hd__buf_2
xbcnv lcnv VSS VSS VDDD VDDD cnv sky130_fd_sc_hd__buf_2
xbpin lpin VSS VSS VDDD VDDD pin sky130_fd_sc_hd__buf_2
xbaz laz VSS VSS VDDD VDDD az sky130_fd_sc_hd__buf_2
xblock llock VSS VSS VDDD VDDD lock sky130_fd_sc_hd__buf_2
xbpda lpda VSS VSS VDDD VDDD pd_a sky130_fd_sc_hd__buf_2
xbfast lfast VSS VSS VDDD VDDD fast sky130_fd_sc_hd__buf_2

* Bridge delays are set to 10 ps because XSPICE's 1 ns default would shift every switch edge.
.model column_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model column_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p
.ends column
