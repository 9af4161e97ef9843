.subckt bias IBIAS PD FAST VBP VBN VDDA VSS

* PD DRIVE
* minimum inverter, drives only the series cuts
XMpdn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMpdp pdb PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2

* INPUT DIODE
* IBIAS still flows in PD, so VBN and its filter capacitor never move.
* W/L = 2, long channel for matching with XMm1
XMd0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 800 fF, the NMOS line's filter
XCn IBIAS VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20
* isolation of the NMOS line from what loads the port, about 35 kohm
XMrn VBN VDDA IBIAS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.4 ps=1.4

* PMOS LINE
* 1:1 copy of XMd0, 5 uA into the PMOS diode
XMm1 m1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* branch cut in series during PD, W = 1 to drop a few mV
XMs1 d0 pdb m1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS diode, W = 4 L = 1: the comparators' sources copy it at 12:4, 3:4 and 4:4
XMp0 d0 vbpd VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The diode is closed through this switch, so in PD the floating branch node d0 cannot pull the line.
XMs2 d0 pdb vbpd VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMs3 d0 PD vbpd VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
* about 200 fF: holds the line through PD with the refresh leg below. A larger one takes longer
* to recover from the comparators' tail sources, which pull the line as they leave the linear
* region when PD is released.
XCp vbpd VDDA sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* REFRESH: a leg at about 1/17 of the branch current keeps vbpd at the branch's level through a PD
* of any length (within 2 to 12 mV at the three corners). Same widths as XMm1 and XMp0 and long
* channels, since narrow devices in this kit do not scale with W/L; two NMOS in series because one
* of L = 24 has no model bin. About 0.3 uA from VDDA, in PD too.
XMq1 vbpd IBIAS q1 VSS sky130_fd_pr__nfet_01v8 W=2 L=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMq0 q1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMq2 vbpd vbpd VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The line sits at 0.45 to 0.8 V, too low for a PMOS pass gate to conduct (|Vth| about 1 V), so the
* isolator is an NMOS with its gate on VDDA: about 17 kohm, which with the 340 fF of the comparator
* gates filters the line at 6 ns.
XMrp VBP VDDA vbpd VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* FAST SETTLE
* wide switches across the line isolators while FAST is high
XMfn VBN FAST IBIAS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS for the same reason as the isolator: gate drive VDDA less the line level, 0.9 V or more
XMfq VBP FAST vbpd VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias
