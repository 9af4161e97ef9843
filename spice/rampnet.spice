.subckt rampnet RAMPC RAMPF VREF VREFH X1 X2 LOCK VDDA VSS

* LOCK BUFFER
* minimum inverters; lk drives only gates
XMlan lockb LOCK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMlap lockb LOCK VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMlbn lk lockb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMlbp lk lockb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* LOCK DELAYED FOR THE BOTTOM-PLATE SWITCHES
* L = 0.5 inverters turn S3 and S4 off 1.2 ns or more after S1 and S2 (at ff_hot, the fastest corner)
XMdan lkd1 lk VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdap lkd1 lk VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdbn lkd lkd1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdbp lkd lkd1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMdcn lkdb lkd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdcp lkdb lkd VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* NON-OVERLAP, S3/S4 against S5/S6
* ref_on = NOR(lkd, ramp_on), ramp_on = NOR(lkdb, ref_on); series PMOS at twice the NMOS width.
* Each gate starts to move only once the other has passed the NOR's threshold, so the fall of
* ref_on and the rise of ramp_on overlap in time while both switches are off. Their bottom-plate
* overlap charges then cancel in part, where delayed feedback left the plates floating for 1 ns.
* L = 2 on the lkd pull-down slows the fall of ref_on, so more of S3's and S4's channel charge
* drains to the references while they still conduct (plate glitch 25 to 14 mV at tt).
XMr1a ref_on lkd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMr1b ref_on ramp_on VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMr1c pr1 lkd VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMr1d ref_on ramp_on pr1 VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMr2a ramp_on lkdb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMr2b ramp_on ref_on VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMr2c pr2 lkdb VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMr2d ramp_on ref_on pr2 VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* S1, S2 onto the staircase, open while LOCK is high
* Bootstrapped: while the switch is on its gate sits about 1.5 V above RAMPC, because a plain
* switch does not conduct at 0.8 V at ss_cold. The 150 fF capacitor charges to VDDA while the
* switch is open, and the gate is then connected across it with its bottom on RAMPC. The bottom
* is grounded only after the gate has fallen (lkd), so RAMPC never sees a path to VSS. XMoa keeps
* the gate's discharge path within the 1.8 V rating.
* S1: W = 4 with the boosted gate. X1 still locks 1.2 to 1.8 mV below the staircase at ss_cold,
* mostly from the 200 ohm sources of the staircase and references.
XMs1 X1 g1 RAMPC VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 150 fF, ten times the gate load it boosts
XCb1 t1 bs1 sky130_fd_pr__cap_mim_m3_1 W=8.7 L=8.7
* charge, ground and gate-transfer devices need no speed, so they are small
XMc1 t1 g1 VDDA t1 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMb1 bs1 lkd VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMi1 bs1 g1 RAMPC VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMt1 g1 z1 t1 t1 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMzp1 z1 lockb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMzn1 z1 lockb bs1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMoa1 g1 VDDA gm1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMob1 gm1 lk VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2

* S2 and its bootstrap, the same as S1's so X1 and X2 see the same charge at lock
XMs2 X2 g2 RAMPC VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCb2 t2 bs2 sky130_fd_pr__cap_mim_m3_1 W=8.7 L=8.7
XMc2 t2 g2 VDDA t2 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMb2 bs2 lkd VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMi2 bs2 g2 RAMPC VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMt2 g2 z2 t2 t2 sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMzp2 z2 lockb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMzn2 z2 lockb bs2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMoa2 g2 VDDA gm2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2
XMob2 gm2 lk VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2

* LOCK INJECTION DUMMIES
* three quarters of S1's width: half its channel charge plus the larger swing of lk on the overlaps
XMd1 X1 lk X1 VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMd2 X2 lk X2 VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* S3, S4 to the references, S5, S6 to the fine ramp
* Each staircase step pushes the bottom plates up through C1 and C2, and they must settle back to
* the references before the lock freezes X. At W = 2 (1.1 kohm at ss_cold) X1 was left 2.7 mV low
* and the top 4 LSB of the range were lost; W = 8 leaves 0.7 mV on bot1 at the lock.
XMs3 bot1 ref_on VREF VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMs4 bot2 ref_on VREFH VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* W = 8 in two fingers with the bottom plate outside, as S3 and S4, so the rise of ramp_on couples
* as much charge onto the plates as the fall of ref_on takes off
XMs5 bot1 ramp_on RAMPF VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMs6 bot2 ramp_on RAMPF VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* BOTTOM-PLATE CAPACITORS, 1 pF from bot1 and bot2 to VSS, the bottom plate (met3) on bot
* Between S3's turn-off and S5's turn-on the plates float with X on them. With only their own
* 0.2 pF to hold them, S3's and S4's channel charge took X1 down by up to 18.5 mV for about 2 ns,
* up to 34 mV ns (ss_cold) of the overdrive that CMP1 was still integrating at a forced lock.
* With 1 pF the dip is about 3 mV and its area 3.7 mV ns at most; what is left of the excursion is
* S5's channel forming, up to 5.3 mV at ff_hot. 0.5 pF left 4.9 mV and 8.7 mV ns.
XCp1 VSS bot1 sky130_fd_pr__cap_mim_m3_1 W=22.1 L=22.1
XCp2 VSS bot2 sky130_fd_pr__cap_mim_m3_1 W=22.1 L=22.1

* C1, C2: eight 0.5 pF units each, top plate on X. 4 pF keeps the fine-range gain loss to
* the X load (about 25 fF) near 0.6%, which is 0.2 LSB at a coarse boundary.
XC11 X1 bot1 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
XC12 X1 bot1 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
XC13 X1 bot1 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
XC14 X1 bot1 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
XC15 X1 bot1 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
XC16 X1 bot1 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
XC17 X1 bot1 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
XC18 X1 bot1 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
XC21 X2 bot2 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
XC22 X2 bot2 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
XC23 X2 bot2 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
XC24 X2 bot2 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
XC25 X2 bot2 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
XC26 X2 bot2 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
XC27 X2 bot2 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
XC28 X2 bot2 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65
.ends rampnet
