cmp auto-zero loop gain
.include spice/cmp.spice
.options sparse

* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* BIAS UNITS
Ibp vbp 0 5u
XMbp vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ibn vdda vbn 5u
XMbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REFERENCE AND PINNED INPUT
Vref vref_src 0 0.5
Rref vref_src vref 200
Vx vx 0 0.5
Rx vx xin 200
XCs g xin sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XMpn g vddd vref 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMpp g 0 vref vddd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* DEVICE UNDER TEST
* AZ is held low so the block's own AZ switches are open. Copies of those switches (same size, gate
* at the asserted level) close both loops outside the block, where a probe can be placed in series.
* Keep their size equal to XMsw and XMsw3 in spice/cmp.spice.
Xcmp g vref 0 0 vbp vbn out vdda 0 cmp
XBout out 0 0 vddd vddd sample sky130_fd_sc_hd__buf_1
XMloop xcmp.n2 vdda loop 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMloop3 xcmp.n3 vdda loop3 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* LOOP PROBES
* Series voltage and shunt current injection at the gate of each auto-zeroed stage (Middlebrook).
* Both loops are closed in every run, as in the auto-zero, and each is probed in turn.
Vprobe xcmp.a2 loop dc 0 ac 1
Iprobe 0 loop dc 0 ac 0
Vprobe3 xcmp.a3 loop3 dc 0 ac 0
Iprobe3 0 loop3 dc 0 ac 0

.control
set num_threads=1
save v(loop) v(xcmp.a2) i(vprobe) v(loop3) v(xcmp.a3) i(vprobe3)

* SECOND STAGE
ac dec 40 1k 10g
alter @iprobe[acmag]=1
alter @vprobe[acmag]=0
ac dec 40 1k 10g
let tv = -ac1.v(loop)/ac1.v(xcmp.a2)
let jy = -ac2.i(vprobe)
let ti = (1-jy)/jy
let loopgain = (tv*ti-1)/(tv+ti+2)
let gain = mag(loopgain)
let phase = cph(loopgain)*180/pi
meas ac dc_gain2 find gain at=1k
meas ac ugf2 when gain=1 fall=1
meas ac phase_ugf2 find phase at=ugf2
* results are carried to the next plots as shell variables
let margin = 180+phase_ugf2
set pm2 = "$&margin"
let mhz = ugf2/1e6
set ugf2_mhz = "$&mhz"
let db = 20*log10(dc_gain2)
set dc2_db = "$&db"

* THIRD STAGE
alter @iprobe[acmag]=0
alter @vprobe3[acmag]=1
ac dec 40 1k 10g
alter @vprobe3[acmag]=0
alter @iprobe3[acmag]=1
ac dec 40 1k 10g
let tv = -ac3.v(loop3)/ac3.v(xcmp.a3)
let jy = -ac4.i(vprobe3)
let ti = (1-jy)/jy
let loopgain = (tv*ti-1)/(tv+ti+2)
let gain = mag(loopgain)
let phase = cph(loopgain)*180/pi
meas ac dc_gain3 find gain at=1k
meas ac ugf3 when gain=1 fall=1
meas ac phase_ugf3 find phase at=ugf3

* RESULTS
* the worse loop sets the figure
let phase_margin2_deg = $pm2
let phase_margin3_deg = 180+phase_ugf3
let phase_margin_deg = min(phase_margin2_deg, phase_margin3_deg)
let unity_gain2_mhz = $ugf2_mhz
let unity_gain3_mhz = ugf3/1e6
let dc_gain2_db = $dc2_db
let dc_gain3_db = 20*log10(dc_gain3)
print phase_margin_deg phase_margin2_deg phase_margin3_deg unity_gain2_mhz unity_gain3_mhz dc_gain2_db dc_gain3_db
.endc
.end
