.subckt cmp G VREF AZ PD VBP VBN OUT VDDA VSS

* CONTROL DRIVES
* minimum inverters, each drives one switch gate
XMazbn azb AZ VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMazbp azb AZ VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMazn az_on azb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMazp az_on azb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMpdbn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMpdbp pdb PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.2 ps=2.2

* FIRST STAGE
* tail about 15 uA, a 12:4 copy of the bias PMOS diode; long channel for matching between the copies
XMt tsrc VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* PD cut in series, wide so it drops under 20 mV
XMts tail PD tsrc VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair in weak inversion, about 6 fF on G; its offset is stored on Cc
XM1 d1 G tail tail sky130_fd_pr__pfet_01v8 W=8 L=0.25 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 o1 VREF tail tail sky130_fd_pr__pfet_01v8 W=8 L=0.25 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1:1 mirror. W/L = 3 keeps d1 low, which leaves the triode load below enough gate drive at
* ss_cold to stay linear, and L = 1 keeps d1's capacitance small for speed.
XM3 d1 d1 VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM4 o1 d1 VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* The gain (about 7 at tt, 12 at ss_cold) is set by this NMOS in triode, about 200 kohm with its
* gate on VDDA, and not by a diode. A diode load carries the pair's imbalance current, so its gain
* moved with the input pair's offset and let 1/30 of that offset through the auto-zero. The
* triode device carries no current when the pair is balanced. L = 8 keeps that leak small; a
* shorter one gains less and doubles the offset difference.
XMr1 o1 VDDA d1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
* Cc about 150 fF stores the offset. Raised from 30 fF, it divides the AZ switch's charge, whose
* mismatch between CMP1 and CMP2 lands whole in the DNL below a coarse boundary.
XCc a2 o1 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5

* SECOND STAGE
* M5 and M7 have the same length, so stage three trips close to the level that the auto-zero leaves
* on n2. W = 1, L = 0.5 keeps their threshold mismatch near 7 mV, which the first stage divides by 7.
XM5 n2 a2 s5 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PD cut in series, wide enough to drop a few mV
XM5s s5 pdb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 4 uA, 3/4 of the bias PMOS diode: enough to slew n2 back within 25 ns after a large
* overdrive. More current raises the auto-zero loop's unity gain and costs phase margin at ss_cold.
XM6 p6 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* PD cut in series, wide enough to drop a few mV
XM6s n2 PD p6 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* AZ switch, minimum width and short: a wider one injects more charge onto a2
XMsw a2 az_on n2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
* In PD the AZ switch is closed and n2 is held on VBN, which sits within about 60 mV of n2's
* operating level. Left floating, a2 and n2 drift far from it, and a2's return at wake kicked o1
* by a volt through Cc, which the triode load then took longer than the wake to take back.
XMph n2 PD VBN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* THIRD STAGE
* M7 is twice as wide as M5 and M8 carries 4/3 of M6's current, so n3 rests low during the
* auto-zero and the output inverter draws no crossbar current
XM7 n3 n2 s7 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PD cut in series, as XM5s
XM7s s7 pdb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 p8 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PD cut in series, as XM6s
XM8s n3 PD p8 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds n3 low in PD, so OUT sits at VSS
XM3pd n3 PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* OUTPUT
* two minimum inverters square the edge for the logic's input buffer
XMi1n n4 n3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMi1p n4 n3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMi2n OUT n4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMi2p OUT n4 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.2 ps=2.2
.ends cmp
