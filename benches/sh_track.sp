sh track: S_in on-resistance and input plate recovery after a full-scale return from X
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

* COLUMN AND STAIRCASE
* The column is sampled at one level and steps to the other 2 clocks after the hold. X follows the
* staircase to the sampled level, as in a conversion locked there, and is back at rest before the
* return. The control section sets both levels.
.param sampled=0.2 column=0.8
vpixel pixel_src 0 pwl(0 {sampled} 220n {sampled} 221n {column})
rpixel pixel_src vin 20k
cpixel vin 0 2p
vstair stair_src 0 pwl(0 0.2 210n 0.2 211n {sampled} 530n {sampled} 531n 0.2)
rstair stair_src rampc 200
vfine fine_src 0 0.5
rfine fine_src rampf 200

* CONTROLS, 200 ps edges through 200 ohm into kit buffers as from the control logic
* Hold at 200 ns with PIN 30 ns ahead and TRK, CNV 5 ns behind, lock at 250 ns. At 850 ns (H + 65)
* AZ, PIN, TRK, CNV and LOCK return together, as the control logic returns them.
vfast fast_src 0 pwl(0 {vddd} 30n {vddd} 30.2n 0)
vpin pin_src 0 pwl(0 {vddd} 170n {vddd} 170.2n 0 850n 0 850.2n {vddd})
vaz az_src 0 pwl(0 {vddd} 200n {vddd} 200.2n 0 850n 0 850.2n {vddd})
vtrk trk_src 0 pwl(0 {vddd} 205n {vddd} 205.2n 0 850n 0 850.2n {vddd})
vcnv cnv_src 0 pwl(0 0 205n 0 205.2n {vddd} 850n {vddd} 850.2n 0)
vlock lock_src 0 pwl(0 0 250n 0 250.2n {vddd} 850n {vddd} 850.2n 0)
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
cwpd pd_a 0 4f
cwlock lock 0 2f
cwtrk trk 0 2f
cwcnv cnv 0 2f
cwpin pin 0 2f
cwfast fast 0 1f

* LOADS: the logic's input buffers
xbc1 cmp1 0 0 vddd vddd c1 sky130_fd_sc_hd__buf_1
xbc2 cmp2 0 0 vddd vddd c2 sky130_fd_sc_hd__buf_1

* S_IN PROBES
* AC current into each input plate, zero in the transient. While tracking, S_h is open and Cs is
* an open circuit at 1 kHz, so the whole probe current flows through S_in.
iprobe1 0 xsh.b1 dc 0 ac 1
iprobe2 0 xsh.b2 dc 0 ac 1

.control
set num_threads=1
save v(vin) v(xsh.b1) v(xsh.b2)

* S_IN ON-RESISTANCE
* Results are carried between plots as shell variables.
set resistance = 0
foreach level 0.2 0.3 0.4 0.5 0.6 0.7 0.8
  alterparam sampled = $level
  reset
  ac lin 1 1k 1k
  let r1 = real(v(xsh.b1) - v(vin)) / 1000
  let r2 = real(v(xsh.b2) - v(vin)) / 1000
  echo "VIN $level V: S_in $&r1 kohm (copy 1), $&r2 kohm (copy 2)"
  if r1 > $resistance
    set resistance = "$&r1"
  end
  if r2 > $resistance
    set resistance = "$&r2"
  end
end

* RETURN FROM X
* Sampled at 0.2 V with the column then at 0.8 V, and the reverse. The plates are read 30 clocks
* after the return and against their level 1.2 us after it, about 27 time constants of the column.
set worst = 0
foreach column 0.8 0.2
  alterparam column = $column
  alterparam sampled = {1 - $column}
  reset
  tran 0.1n 2050n
  meas tran b1_track find v(xsh.b1) at=1150n
  meas tran b2_track find v(xsh.b2) at=1150n
  meas tran b1_settled find v(xsh.b1) at=2050n
  meas tran b2_settled find v(xsh.b2) at=2050n
  let e1 = abs(b1_track - b1_settled) / 1.171875e-3
  let e2 = abs(b2_track - b2_settled) / 1.171875e-3
  echo "column $column V: plate error $&e1 LSB (copy 1), $&e2 LSB (copy 2)"
  if e1 > $worst
    set worst = "$&e1"
  end
  if e2 > $worst
    set worst = "$&e2"
  end
end

let s_in_kohm = $resistance
let track_error_lsb = $worst
print s_in_kohm track_error_lsb
.endc
.end
