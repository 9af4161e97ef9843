cmp step and fine-ramp delay
.include spice/cmp.spice

* SUPPLIES
Vdda vdda 0 {vdd}
Vcmp vcmp 0 {vdd}
Vddd vddd 0 {vddd}

* BIAS UNITS
Ibp vbp 0 5u
XMbp vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ibn vdda vbn 5u
XMbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REFERENCE
Vref vref_src 0 0.5
Rref vref_src vref 200

* SAMPLING CAPACITOR AND PIN SWITCH
* The plate steps are divided by kc, the Cs/(Cs+Cg) share, so that G moves by the stated overdrive.
.param kc=0.955 od1=0.030 od2=0.015 od3=0.002 od4=0.006 slope=0.1171875e6
.param vx0=0.5
Vx vx 0 pwl(0 {vx0} 620n {vx0} 621n {vx0-od1/kc} 660n {vx0-od1/kc} 661n {vx0+od2/kc}
+ 700n {vx0+od2/kc} 701n {vx0}
+ 1020n {vx0} 1021n {vx0-od1/kc} 1060n {vx0-od1/kc} 1061n {vx0+od3/kc} 1120n {vx0+od3/kc} 1121n {vx0}
+ 1420n {vx0} 1421n {vx0+od4/kc} 1460n {vx0+od4/kc} 1560n {vx0+(od4-slope*100n)/kc}
+ 1600n {vx0+(od4-slope*100n)/kc} 1601n {vx0+od4/kc} 1640n {vx0+od4/kc} 1940n {vx0+(od4-slope*75n)/kc})
Rx vx xin 200
XCs g xin sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XMpn g pin vref 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMpp g pinb vref vddd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* CONTROLS
Vpd pd_src 0 pwl(0 {vddd} 300n {vddd} 300.2n 0)
Vaz az_src 0 pwl(0 {vddd} 600n {vddd} 600.2n 0 710n 0 710.2n {vddd}
+ 1000n {vddd} 1000.2n 0 1130n 0 1130.2n {vddd} 1400n {vddd} 1400.2n 0)
Vpin pin_src 0 pwl(0 {vddd} 570n {vddd} 570.2n 0 710n 0 710.2n {vddd}
+ 970n {vddd} 970.2n 0 1130n 0 1130.2n {vddd} 1370n {vddd} 1370.2n 0)
XBpd pd_src 0 0 vddd vddd pd sky130_fd_sc_hd__buf_2
XBaz az_src 0 0 vddd vddd az sky130_fd_sc_hd__buf_2
XBpin pin_src 0 0 vddd vddd pin sky130_fd_sc_hd__buf_2
XIpin pin 0 0 vddd vddd pinb sky130_fd_sc_hd__inv_1

* DEVICE UNDER TEST
Xcmp g vref az pd vbp vbn out vcmp 0 cmp
XBout out 0 0 vddd vddd sample sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(g) v(out) v(vcmp) i(vcmp)
tran 20p 1940n

meas tran pd_avg avg i(vcmp) from=200n to=290n
meas tran on_avg avg i(vcmp) from=500n to=590n
let supply_current_ua = -on_avg*1e6
let pd_current_ua = -pd_avg*1e6

let half = v(vcmp)[0]/2
meas tran t15 when v(out)=$&half rise=1 from=660n to=700n
let delay_15mv_ns = (t15-660.5n)*1e9

* FINE RAMP AT TWO SLOPES
* The trip level below the auto-zero level of G and the delay are separated by a second ramp
* at a quarter of the slope, since a static offset delays a slower ramp four times as much.
meas tran g0 find v(g) at=1415n
meas tran tc1 when v(g)=$&g0 fall=1 from=1460n to=1560n
meas tran tc2 when v(g)=$&g0 fall=1 from=1640n to=1940n
meas tran to1 when v(out)=$&half fall=1 from=1460n to=1600n
meas tran to2 when v(out)=$&half fall=1 from=1640n to=1940n
let lag1 = to1-tc1
let lag2 = to2-tc2
let fine_delay_ns = (lag1-(lag2-lag1)/3)*1e9
let offset_mv = -0.1171875e6*(lag2-lag1)/3*1e3
print supply_current_ua pd_current_ua delay_15mv_ns fine_delay_ns offset_mv

* SMALL OVERDRIVE
* The 2 mV step is taken again beyond the trip level just found, since the auto-zero leaves a
* systematic offset of 0.4 to 2 mV (the AZ switch's charge) that the two-point correction removes.
let od3_new = 0.002 + offset_mv/1000
alterparam od3 = $&od3_new
reset
tran 20p 1130n
let half = v(vcmp)[0]/2
meas tran t2 when v(out)=$&half rise=1 from=1060n to=1120n
let delay_2mv_ns = (t2-1060.5n)*1e9

print delay_2mv_ns
.endc
.end
