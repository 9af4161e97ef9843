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
* ss_cold to stay linear. The area keeps the mirror's current mismatch, which the load turns into
* a shift of o1, small enough that the load stays in triode: with W = 3, L = 1 a 20 mV mismatch
* moved the trip point by 0.6 mV at ss_cold, and the offset difference spread to 0.16 mV.
XM3 d1 d1 VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4 o1 d1 VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* The gain is set by this NMOS in triode with its gate on VDDA, and not by a diode. A diode load
* carries the pair's imbalance current, so its gain moved with the input pair's offset and let
* 1/30 of that offset through the auto-zero. The triode device carries no current when the pair is
* balanced. L = 6 gains less than the earlier L = 8, which the auto-zeroed third stage allows, and
* keeps o1 closer to d1 under mismatch.
XMr1 o1 VDDA d1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
* Cc about 150 fF stores the offset. Raised from 30 fF, it divides the AZ switch's charge, whose
* mismatch between CMP1 and CMP2 lands whole in the DNL below a coarse boundary.
XCc a2 o1 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5

* SECOND STAGE
* M5 and M9 have the same size and current, so n2 and n3 auto-zero near the same level.
XM5 n2 a2 s5 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PD cut in series, wide enough to drop a few mV
XM5s s5 pdb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 4 uA, 3/4 of the bias PMOS diode
XM6 p6 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* PD cut in series, wide enough to drop a few mV
XM6s n2 PD p6 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* AZ switch, minimum width and short: a wider one injects more charge onto a2
XMsw a2 az_on n2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
* In PD the AZ switch is closed and n2 is held on VBN, which sits within about 60 mV of n2's
* operating level. Left floating, a2 and n2 drift far from it, and a2's return at wake kicked o1
* by a volt through Cc, which the triode load then took longer than the wake to take back.
XMph n2 PD VBN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* CLAMP ON N2
* Unclamped, n2 rails on the previous step's -35 mV, and a small overdrive then brings it back
* with its own small current (2 mV took 34 ns). This pair hands the tail to n2 once n2 rises about
* 200 mV above VBN, so n2 waits 200 mV from its trip point instead of a volt. W = 16 on XMcb sets
* that margin against the clamp's leak into n2, which lowers the stage's gain and, since the leak
* follows the clamp's own mismatch, spreads the offset: with W = 8 the offset difference at ff_hot
* was 0.15 mV sigma, with 16 about 0.13. L = 0.25 keeps its gate small on VBN, which the step of
* tc at PD release kicks: at L = 0.5 the bias currents took 80 ns to settle.
* XMca as XM5, so its threshold tracks the level that the auto-zero leaves on n2
XMca n2 n2 tc VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcb VDDA VBN tc VSS sky130_fd_pr__nfet_01v8 W=16 L=0.25 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* tail about 5 uA, a 1:1 copy of the bias NMOS diode
XMct tc VBN st VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PD cut in series, as XM5s
XMcts st pdb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PD's wiring couples about 2 fF onto VBN, whose dip at PD release the clamp tail follows for
* 40 ns, so the comparator currents took 58 to 67 ns to settle. This gate on pdb, which rises as PD
* falls, puts the same charge back.
XMkc VBN pdb VBN VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.75 nf=1 ad=0.24 as=0.24 pd=2.2 ps=2.2

* THIRD STAGE
* Auto-zeroed like the second, so the clamp's loss of gain on n2 lets no un-zeroed offset through:
* with the fourth stage's trip point on n2 directly, the offset difference was 0.21 mV at ff_hot.
* Cc3 about 50 fF, its bottom plate on the driven node n2.
XCc3 a3 n2 sky130_fd_pr__cap_mim_m3_1 W=5 L=5
* XM9 as XM5 and XM10 as XM6, about 4 uA
XM9 n3 a3 s9 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PD cuts in series, as XM5s and XM6s
XM9s s9 pdb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 p10 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM10s n3 PD p10 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* AZ switch and PD hold as XMsw and XMph
XMsw3 a3 az_on n3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMph3 n3 PD VBN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* FOURTH STAGE
* M7 has about a fifth of M9's W/L and M8 4/3 of M10's current, so n4 rests high during the
* auto-zero with about 60 mV of margin on n3 against mismatch, and the output inverter draws no
* crossbar current. With M7 equal to M9 one seed in ten rested low.
XM7 n4 n3 s7 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
* PD cut in series, as XM5s
XM7s s7 pdb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 p8 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PD cut in series, as XM6s
XM8s n4 PD p8 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds n4 high in PD, so OUT sits at VSS
XM4pd n4 pdb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* OUTPUT
* minimum inverter into the logic's input buffer
XMon OUT n4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMop OUT n4 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.2 ps=2.2
.ends cmp
