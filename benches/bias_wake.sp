bias wake: comparator supply currents after PD release, from fully leaked comparator nodes
.include spice/bias.spice
.include spice/sh.spice
.include spice/cmp.spice
.param vddd=1.8

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref_src 0 0.5
rref vref_src vref 200
vbiassup ibias_sup 0 {vdd}
ibias ibias_sup ibias 5u
rbias ibias_sup ibias 10meg
vpixel pixel_src 0 0.5
rpixel pixel_src vin 20k
cpixel vin 0 2p
vstair x_src 0 0.2
rstair x_src xx 200

* CONTROLS
* PD falls at 300 ns and FAST three clocks later, as the control logic drives them. The
* comparators stay in the sampling state.
vpd pd_src 0 pwl(0 {vddd} 300n {vddd} 300.2n 0)
vfast fast_src 0 pwl(0 {vddd} 330n {vddd} 330.2n 0)
rpd pd_src pd_i 200
rfast fast_src fast_i 200
xbpd pd_i 0 0 vddd vddd pd_a sky130_fd_sc_hd__buf_2
xbfast fast_i 0 0 vddd vddd fast sky130_fd_sc_hd__buf_2
xbon vddd 0 0 vddd vddd on sky130_fd_sc_hd__buf_2

* BLOCKS, wired as in the column with its wire loads
xbias ibias pd_a fast vbp vbn vdda 0 bias
xsh vin xx xx g1 g2 vref on 0 on vdda 0 sh
* comparator supply currents
vs1 vdda vdda1 0
vs2 vdda vdda2 0
xcmp1 g1 vref on pd_a vbp vbn cmp1 vdda1 0 cmp
xcmp2 g2 vref on pd_a vbp vbn cmp2 vdda2 0 cmp
cwvbp vbp 0 8f
cwvbn vbn 0 8f
cwpd pd_a 0 4f
xbc1 cmp1 0 0 vddd vddd c1 sky130_fd_sc_hd__buf_1
xbc2 cmp2 0 0 vddd vddd c2 sky130_fd_sc_hd__buf_1

* LEAKED START
* The comparators' first-stage outputs start at 0 V, where a long PD leaves them; .ic holds them
* there for the operating point only. a2 and n2 are held on VBN through PD.
.ic v(xcmp1.o1)=0 v(xcmp1.d1)=0 v(xcmp2.o1)=0 v(xcmp2.d1)=0

.control
set num_threads=1
* Source currents are read, and the trapezoidal method lets them drift by 2% over 1 us here.
option method=gear
save i(vs1) i(vs2) v(pd_a) v(vbp)
tran 0.1n 1400n
meas tran t_release when v(pd_a)=0.9 fall=1
meas tran i1_settled avg i(vs1) from=1300n to=1400n
meas tran i2_settled avg i(vs2) from=1300n to=1400n
let e1 = abs(i(vs1)/i1_settled-1)
let e2 = abs(i(vs2)/i2_settled-1)
* last time either current is 2% off its value 1 us later
meas tran t1 when e1=0.02 cross=last
meas tran t2 when e2=0.02 cross=last
let settle_ns = (max(t1, t2) - t_release)*1e9
let cmp1_ua = i1_settled*1e6
let cmp2_ua = i2_settled*1e6
print settle_ns cmp1_ua cmp2_ua
.endc
.end
