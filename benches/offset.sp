offset of CMP1 against CMP2 after auto-zero, trip points on a slow fine ramp after lock
.include spice/bias.spice
.include spice/sh.spice
.include spice/rampnet.spice
.include spice/cmp.spice
.param vddd=1.8
.csparam vhalf={vdd/2}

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

* INPUT: the SF model at mid-range, x = 256
vpixel pixel_src 0 0.5
rpixel pixel_src vin 20k
cpixel vin 0 2p

* RAMPS
* Hold at 400 ns and lock at 450 ns on a staircase level 27 mV above the input, which leaves X2 about
* 8 mV above it. The fine ramp then falls at 30 mV/us, so X2 crosses the input about 0.6 us before X1
* does, in the order of a conversion. Each comparator then decides alone: when both trip together,
* the first one's output edge kicks the shared bias line and delays the other by up to 40 ns. A 1 ns
* difference in comparator delay reads as 0.03 mV.
vstair stair_src 0 pwl(0 0.2 405n 0.2 406n 0.527)
rstair stair_src rampc 200
vfine fine_src 0 pwl(0 0.5 500n 0.5 1700n 0.464)
rfine fine_src rampf 200

* CONTROLS, 200 ps edges through 200 ohm into kit buffers as from the control logic
* FAST for the first 30 ns; PIN opens at H - 30 ns, AZ at H, TRK and CNV change at H + 5 ns.
vfast fast_src 0 pwl(0 {vddd} 30n {vddd} 30.2n 0)
vpin pin_src 0 pwl(0 {vddd} 370n {vddd} 370.2n 0)
vaz az_src 0 pwl(0 {vddd} 400n {vddd} 400.2n 0)
vtrk trk_src 0 pwl(0 {vddd} 405n {vddd} 405.2n 0)
vcnv cnv_src 0 pwl(0 0 405n 0 405.2n {vddd})
rfast fast_src fast_i 200
rpin pin_src pin_i 200
raz az_src az_i 200
rtrk trk_src trk_i 200
rcnv cnv_src cnv_i 200
xbfast fast_i 0 0 vddd vddd fast sky130_fd_sc_hd__buf_2
xbpin pin_i 0 0 vddd vddd pin sky130_fd_sc_hd__buf_2
xbaz az_i 0 0 vddd vddd az sky130_fd_sc_hd__buf_2
xbtrk trk_i 0 0 vddd vddd trk sky130_fd_sc_hd__buf_2
xbcnv cnv_i 0 0 vddd vddd cnv sky130_fd_sc_hd__buf_2
xbpd 0 0 0 vddd vddd pd_a sky130_fd_sc_hd__buf_2
vlock lock_src 0 pwl(0 0 450n 0 450.2n {vddd})
rlock lock_src lock_i 200
xblock lock_i 0 0 vddd vddd lock sky130_fd_sc_hd__buf_2

* BLOCKS, wired as in the column with its wire loads
xbias ibias pd_a fast vbp vbn vdda 0 bias
xsh vin x1 x2 g1 g2 vref trk cnv pin vdda 0 sh
xramp rampc rampf vref vrefh x1 x2 lock vdda 0 rampnet
xcmp1 g1 vref az pd_a vbp vbn cmp1 vdda 0 cmp
xcmp2 g2 vref az pd_a vbp vbn cmp2 vdda 0 cmp
cwx1 x1 0 4f
cwx2 x2 0 4f
cwg1 g1 0 1f
cwg2 g2 0 1f
cwvbp vbp 0 8f
cwvbn vbn 0 8f
cwaz az 0 3f

* LOADS: the logic's input buffers
xbc1 cmp1 0 0 vddd vddd c1 sky130_fd_sc_hd__buf_1
xbc2 cmp2 0 0 vddd vddd c2 sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(x1) v(x2) v(cmp1) v(cmp2) v(vin)
tran 0.2n 1750n
meas tran t1 when v(cmp1)=$&vhalf td=505n cross=1
meas tran t2 when v(cmp2)=$&vhalf td=505n cross=1
meas tran x1_trip find v(x1) at=t1
meas tran x2_trip find v(x2) at=t2
meas tran vin_held find v(vin) at=500n
let diff_mv = (x1_trip - x2_trip)*1000
let cmp1_offset_mv = (x1_trip - vin_held)*1000
let cmp2_offset_mv = (x2_trip - vin_held)*1000
print diff_mv cmp1_offset_mv cmp2_offset_mv
.endc
.end
