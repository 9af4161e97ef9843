.subckt sh VIN X1 X2 G1 G2 VREF TRK CNV PIN VDDA VSS

* CONTROL INVERSION
* minimum inverters; each output drives a few minimum gates
XMtib trkb TRK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMtip trkb TRK VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMcib cnvb CNV VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMcip cnvb CNV VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMpin pinb PIN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMpip pinb PIN VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2

* BREAK BEFORE MAKE
* in_on = NOR(trkb, h_late), h_on = NOR(cnvb, in_late); each late copy is two inverters behind.
XMn1a in_on trkb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMn1b in_on h_late VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMp1a p1 trkb VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.45 as=0.45 pd=3.9 ps=3.9
XMp1b in_on h_late p1 VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.45 as=0.45 pd=3.9 ps=3.9
XMn2a h_on cnvb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMn2b h_on in_late VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMp2a p2 cnvb VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.45 as=0.45 pd=3.9 ps=3.9
XMp2b h_on in_late p2 VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.45 as=0.45 pd=3.9 ps=3.9
* complements, which also start the late chains
XMd1n in_onb in_on VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMd1p in_onb in_on VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMd2n h_onb h_on VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMd2p h_onb h_on VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2
* long-channel inverters set about 0.5 ns of gap
XMl1n in_late in_onb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMl1p in_late in_onb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMl2n h_late h_onb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMl2p h_late h_onb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.2 ps=2.2

* COPY 1
* S_in: CMOS, 1 kohm at 0.2 V rising to 29 kohm at 0.8 V at ss_cold, where both devices are near
* threshold. Through it and the column's 20 kohm the plates still settle to 0.1 LSB in 30 clocks.
XMin1n VIN in_on b1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMin1p VIN in_onb b1 VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* S_h: small, it sits on X. Its NMOS is in an isolated p-well tied to X, so it conducts at the
* top of the range at ss_cold. The plate falls below X only in the few nanoseconds after the
* plates return to the column and before X returns to rest.
XMh1n X1 h_on b1 X1 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh1p X1 h_onb b1 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* S_p: minimum, its injection is stored by the auto-zero
XMp1n G1 PIN VREF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMp1p G1 pinb VREF VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
* Cs 100 fF, bottom plate on the driven input side
XCs1 G1 b1 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9

* COPY 2, the same as copy 1 so both plates see the same switches
XMin2n VIN in_on b2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMin2p VIN in_onb b2 VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMh2n X2 h_on b2 X2 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh2p X2 h_onb b2 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2n G2 PIN VREF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMp2p G2 pinb VREF VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XCs2 G2 b2 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9

* ISOLATED WELLS
* the p-well of each S_h NMOS, about 3 x 2.5 um over deep n-well at VDDA, at 1 V of reverse bias
cww1 X1 VDDA 5f
cww2 X2 VDDA 5f

* WIRE LOADS
* input plates, about 20 um of metal 2 each
cwb1 b1 VSS 2f
cwb2 b2 VSS 2f
.ends sh
