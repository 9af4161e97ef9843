* rajramp-column: one ADC column, analog blocks with the control logic as RTL through d_cosim

* The phases arrive as the logic's digital nets DPH7..DPH0, from column_phases below or as a bench's
* digital events.
.subckt column VIN RAMPC RAMPF VREF VREFH IBIAS CLK PD RST_N DPH7 DPH6 DPH5 DPH4 DPH3 DPH2 DPH1 DPH0 MODE12
+ CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 FRAC2 FRAC1 FRAC0 VALID VDDA VDDD VSS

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
* MODE12 through buf_2, as PD and RST_N, since it crosses the same row wiring
xbmode MODE12 VSS VSS VDDD VDDD mode_b sky130_fd_sc_hd__buf_2
ain [clk_b rst_b pd_b c1 c2 mode_b] [dclk drst dpd dc1 dc2 dmode] column_in

* CONTROL LOGIC
actrl [dclk drst dpd dc1 dc2 DPH7 DPH6 DPH5 DPH4 DPH3 DPH2 DPH1 DPH0 dmode]
+ [dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dvalid dtrk dcnv dpin daz dlock dpda dfast
+ dfrac2 dfrac1 dfrac0]
+ column_ctrl
.model column_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/column_ctrl.vvp"] delay=300p

* LOGIC OUTPUTS THROUGH KIT BUFFERS
aout [dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dvalid dtrk dcnv dpin daz dlock dpda dfast
+ dfrac2 dfrac1 dfrac0]
+ [lcode8 lcode7 lcode6 lcode5 lcode4 lcode3 lcode2 lcode1 lcode0 lvalid ltrk lcnv lpin laz llock lpda lfast
+ lfrac2 lfrac1 lfrac0]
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
* FRAC drives the readout through buf_2, as CODE does
xbf2 lfrac2 VSS VSS VDDD VDDD FRAC2 sky130_fd_sc_hd__buf_2
xbf1 lfrac1 VSS VSS VDDD VDDD FRAC1 sky130_fd_sc_hd__buf_2
xbf0 lfrac0 VSS VSS VDDD VDDD FRAC0 sky130_fd_sc_hd__buf_2

* Bridge delays are set to 10 ps because XSPICE's 1 ns default would shift every switch edge.
.model column_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model column_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p
.ends column

* PHASE INPUTS
* The phase buffers sit outside column, so that a 12-bit bench can drive DPH7..DPH0 as digital
* events instead. Through these buffers the phases' 16 edges a clock made a column run five times
* slower. They are CLK's kit buffer, so the phases and CLK reach the logic through equal delays.
.subckt column_phases PH7 PH6 PH5 PH4 PH3 PH2 PH1 PH0 DPH7 DPH6 DPH5 DPH4 DPH3 DPH2 DPH1 DPH0 VDDD VSS
xb7 PH7 VSS VSS VDDD VDDD b7 sky130_fd_sc_hd__buf_2
xb6 PH6 VSS VSS VDDD VDDD b6 sky130_fd_sc_hd__buf_2
xb5 PH5 VSS VSS VDDD VDDD b5 sky130_fd_sc_hd__buf_2
xb4 PH4 VSS VSS VDDD VDDD b4 sky130_fd_sc_hd__buf_2
xb3 PH3 VSS VSS VDDD VDDD b3 sky130_fd_sc_hd__buf_2
xb2 PH2 VSS VSS VDDD VDDD b2 sky130_fd_sc_hd__buf_2
xb1 PH1 VSS VSS VDDD VDDD b1 sky130_fd_sc_hd__buf_2
xb0 PH0 VSS VSS VDDD VDDD b0 sky130_fd_sc_hd__buf_2
* each phase drives the D pins of two capture flops, 1.7 fF each, and about 10 um of wire
cwb7 b7 VSS 5f
cwb6 b6 VSS 5f
cwb5 b5 VSS 5f
cwb4 b4 VSS 5f
cwb3 b3 VSS 5f
cwb2 b2 VSS 5f
cwb1 b1 VSS 5f
cwb0 b0 VSS 5f
abridge [b7 b6 b5 b4 b3 b2 b1 b0] [DPH7 DPH6 DPH5 DPH4 DPH3 DPH2 DPH1 DPH0] phase_in
.model phase_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.ends column_phases
