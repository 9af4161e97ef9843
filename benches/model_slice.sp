column slice for the model: one lock on a staircase step, then the fine ramp to both trips
.include spice/bias.spice
.include spice/sh.spice
.include spice/rampnet.spice
.include spice/cmp.spice
.param vddd=1.8
.param level=0.5
.param x_below=26
.param lsb={0.6/512}
.csparam vhalf={vddd/2}
.csparam level_v={level}
.csparam lsb_v={lsb}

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

* INPUT through the SF model, 26 LSB below the level, so that X2 trips 10 clocks into the fine
* ramp and X1 16 clocks later, each alone
vpixel pixel_src 0 {level-x_below*lsb}
rpixel pixel_src vin 20k
cpixel vin 0 2p

* RAMPS, timed as in a conversion held at 200 ns. The staircase steps to the level from one step
* below at H + 0.5 clocks, the lock comes 1.5 clocks later, and the fine ramp starts at H + 32.5.
* LOCK is high for the first 100 ns, as after the last conversion, so that the S1 and S2 bootstrap
* capacitors start charged.
vstair stair_src 0 pwl(0 {level-0.0375} 205n {level-0.0375} 206n {level})
rstair stair_src rampc 200
vfine fine_src 0 pwl(0 0.5 525n 0.5 845n 0.4625)
rfine fine_src rampf 200

* CONTROLS, 200 ps edges through 200 ohm into kit buffers as from the control logic
vfast fast_src 0 pwl(0 {vddd} 30n {vddd} 30.2n 0)
vpin pin_src 0 pwl(0 {vddd} 170n {vddd} 170.2n 0)
vaz az_src 0 pwl(0 {vddd} 200n {vddd} 200.2n 0)
vtrk trk_src 0 pwl(0 {vddd} 205n {vddd} 205.2n 0)
vcnv cnv_src 0 pwl(0 0 205n 0 205.2n {vddd})
vlock lock_src 0 pwl(0 {vddd} 100n {vddd} 100.2n 0 220.8n 0 221n {vddd})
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
save v(x1) v(x2) v(rampf) v(vin) v(c1) v(c2)
tran 0.2n 840n

* LEVELS AFTER LOCK, in mV against the staircase level and in LSB between X1 and X2
meas tran vin_held find v(vin) at=200n
meas tran x1_lock find v(x1) at=520n
meas tran x2_lock find v(x2) at=520n
let lock_error_mv = (x1_lock - level_v) * 1000
let half_step_lsb = (x1_lock - x2_lock) / lsb_v

* SETTLING: X1 at 63% of the step
let rise = level_v - 0.0375 * 0.368
meas tran t_rise when v(x1)=$&rise rise=1 from=205n to=220n
let settle_ns = (t_rise - 205.5n) * 1e9

* FINE-RANGE GAINS, before either comparator trips
meas tran f_start find v(rampf) at=530n
meas tran f_end find v(rampf) at=600n
meas tran x1_start find v(x1) at=530n
meas tran x1_end find v(x1) at=600n
meas tran x2_start find v(x2) at=530n
meas tran x2_end find v(x2) at=600n
let gain1 = (x1_start - x1_end) / (f_start - f_end)
let gain2 = (x2_start - x2_end) / (f_start - f_end)

* TRIPS ON THE FINE RAMP: X at the output edge against the held input
meas tran t_trip1 when v(c1)=$&vhalf fall=1 from=525n to=840n
meas tran t_trip2 when v(c2)=$&vhalf fall=1 from=525n to=840n
meas tran x1_trip find v(x1) at=t_trip1
meas tran x2_trip find v(x2) at=t_trip2
let trip1_mv = (x1_trip - vin_held) * 1000
let trip2_mv = (x2_trip - vin_held) * 1000

* LOCK TRANSIENT: the area of X below its locked level over the 10 ns after LOCK rises, in mV ns.
* The model moves X to its locked level at once, so this is what a comparator still deciding at a
* forced lock loses of its integrated overdrive.
meas tran x1_area integ v(x1) from=221n to=231n
meas tran x2_area integ v(x2) from=221n to=231n
let dip1_mvns = (x1_lock * 10n - x1_area) * 1e12
let dip2_mvns = (x2_lock * 10n - x2_area) * 1e12
print lock_error_mv half_step_lsb settle_ns gain1 gain2 trip1_mv trip2_mv dip1_mvns dip2_mvns
.endc
.end
