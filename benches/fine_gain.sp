fine-range gain of X1 and X2 and the half step between them, at the bottom and top of the range
.include spice/bias.spice
.include spice/sh.spice
.include spice/rampnet.spice
.include spice/cmp.spice
.param vddd=1.8

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref_src 0 0.5
vrefh vrefh_src 0 0.51875
rref vref_src vref 200
rrefh vrefh_src vrefh 200
vbiassup ibias_sup 0 {vdd}
ibias ibias_sup ibias 5u
rbias ibias_sup ibias 10meg

* RAMPS
* Each slice locks on its own staircase level at 500 ns. The fine ramp then falls one step in
* 32 clocks, as in a conversion.
vfine fine_src 0 pwl(0 0.5 600n 0.5 920n 0.4625)
rfine fine_src rampf 200
vlow low_src 0 pwl(0 0.2 405n 0.2 406n 0.2375)
vtop top_src 0 pwl(0 0.2 405n 0.2 406n 0.8)
rlow low_src rampc_low 200
rtop top_src rampc_top 200

* INPUTS, half a step below each level through the SF model
vpixlow pixlow_src 0 0.21875
vpixtop pixtop_src 0 0.78125
rpixlow pixlow_src vin_low 20k
rpixtop pixtop_src vin_top 20k
cpixlow vin_low 0 2p
cpixtop vin_top 0 2p

* CONTROLS, 200 ps edges through 200 ohm into kit buffers as from the control logic
vfast fast_src 0 pwl(0 {vddd} 30n {vddd} 30.2n 0)
vpin pin_src 0 pwl(0 {vddd} 370n {vddd} 370.2n 0)
vaz az_src 0 pwl(0 {vddd} 400n {vddd} 400.2n 0)
vtrk trk_src 0 pwl(0 {vddd} 405n {vddd} 405.2n 0)
vcnv cnv_src 0 pwl(0 0 405n 0 405.2n {vddd})
vlock lock_src 0 pwl(0 0 500n 0 500.2n {vddd})
rfast fast_src fast_i 200
rpin pin_src pin_i 200
raz az_src az_i 200
rtrk trk_src trk_i 200
rcnv cnv_src cnv_i 200
rlock lock_src lock_i 200
xbfast fast_i 0 0 vddd vddd fast sky130_fd_sc_hd__buf_2
xbpin pin_i 0 0 vddd vddd pin sky130_fd_sc_hd__buf_2
xbaz az_i 0 0 vddd vddd az sky130_fd_sc_hd__buf_2
xbtrk trk_i 0 0 vddd vddd trk sky130_fd_sc_hd__buf_2
xbcnv cnv_i 0 0 vddd vddd cnv sky130_fd_sc_hd__buf_2
xblock lock_i 0 0 vddd vddd lock sky130_fd_sc_hd__buf_2
xbpd 0 0 0 vddd vddd pd_a sky130_fd_sc_hd__buf_2

* SLICES, wired as in the column with its wire loads
xbias ibias pd_a fast vbp vbn vdda 0 bias
cwvbp vbp 0 16f
cwvbn vbn 0 16f

xshl vin_low xl1 xl2 gl1 gl2 vref trk cnv pin vdda 0 sh
xrampl rampc_low rampf vref vrefh xl1 xl2 lock vdda 0 rampnet
xcmpl1 gl1 vref az pd_a vbp vbn cl1 vdda 0 cmp
xcmpl2 gl2 vref az pd_a vbp vbn cl2 vdda 0 cmp
cwxl1 xl1 0 4f
cwxl2 xl2 0 4f
cwgl1 gl1 0 1f
cwgl2 gl2 0 1f
xbcl1 cl1 0 0 vddd vddd ol1 sky130_fd_sc_hd__buf_1
xbcl2 cl2 0 0 vddd vddd ol2 sky130_fd_sc_hd__buf_1

xsht vin_top xt1 xt2 gt1 gt2 vref trk cnv pin vdda 0 sh
xrampt rampc_top rampf vref vrefh xt1 xt2 lock vdda 0 rampnet
xcmpt1 gt1 vref az pd_a vbp vbn ct1 vdda 0 cmp
xcmpt2 gt2 vref az pd_a vbp vbn ct2 vdda 0 cmp
cwxt1 xt1 0 4f
cwxt2 xt2 0 4f
cwgt1 gt1 0 1f
cwgt2 gt2 0 1f
xbct1 ct1 0 0 vddd vddd ot1 sky130_fd_sc_hd__buf_1
xbct2 ct2 0 0 vddd vddd ot2 sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(rampf) v(xl1) v(xl2) v(xt1) v(xt2)
tran 0.2n 1000n
meas tran f_start find v(rampf) at=590n
meas tran f_end find v(rampf) at=990n

* Boundary terms, in LSB. A code just below a coarse boundary is decided by CMP2 after a late
* lock and the one above it by CMP1, so the DNL there is 16(1 - g) from the fine-range gain g,
* plus 16 - h from the half step h that X2 sits below X1.
let boundary_step_lsb = 0
let fine_gain_min = 1
foreach slice l t
  meas tran x1_start find v(x{$slice}1) at=590n
  meas tran x2_start find v(x{$slice}2) at=590n
  meas tran x1_end find v(x{$slice}1) at=990n
  meas tran x2_end find v(x{$slice}2) at=990n
  let gain1 = (x1_start - x1_end) / (f_start - f_end)
  let gain2 = (x2_start - x2_end) / (f_start - f_end)
  let half = (x1_start - x2_start) / 1.171875e-3
  let gain_term = 16 * (1 - gain1)
  let half_term = 16 - half
  let step = gain_term + half_term
  echo "slice $slice: gain X1 $&gain1 X2 $&gain2, half step $&half LSB, terms $&gain_term + $&half_term = $&step LSB"
  let boundary_step_lsb = max(boundary_step_lsb, step)
  let fine_gain_min = min(fine_gain_min, min(gain1, gain2))
end
print boundary_step_lsb fine_gain_min
.endc
.end
