Design failures
===============

Each note gives what failed, its cause and the fix.

Co-simulation time reversal
---------------------------

The first column run stopped with "time reversal in Icarus Shim VPI". The control logic
ran in d_cosim with a 10 ps output delay, so the co-simulator's time-step truncation
(a third of that delay) fell below ngspice's smallest step, and ngspice went back past a
time that Icarus had already simulated. The d_cosim output delay is now 300 ps, which
stands for the clock-to-output delay of a kit flip-flop, and the run completes.

Auto-zero line held at 0.39 V
-----------------------------

In the first whole-column run the auto-zero control sat at 0.39 V and never switched.
Inside the comparator the buffered auto-zero drive was named ``az``, which SPICE takes as
the same node as the port ``AZ``, so the comparator's inverter fought the kit buffer that
drives the port. The inner node is now ``az_on``.

Late lock after every wake
--------------------------

After a power-down the conversions locked one step late and gave code 0. The PMOS bias
line rose from 0.67 V to 0.82 V during PD, because a small keeper diode meant to hold it
had another threshold voltage than the main diode, so the comparators woke with a
fraction of their current. The PMOS diode is now closed through a switch that opens in
PD, and the filter capacitor holds the gate voltage. The wake bench at tt then gives the
same codes after 1.2 us of PD as from the settled state.

Comparators starved at ss_cold
------------------------------

The first runs at every corner gave codes of 0, 32 and 511 at ss_cold for any input. The
isolator and fast-settle switch on the PMOS bias line were PMOS pass devices with their
gates at the rails. The line sits at 0.45 to 0.8 V, well below the 1 V PMOS threshold, so
both were off and the comparator gates floated. At ss_cold the first stage drew 28 nA
instead of 7 uA, and at tt it worked on leakage alone, with 3.1 uA. Both devices are now
NMOS with their gates at VDDA and FAST. The first stage draws 6.2 to 7.0 uA over the three
corners, and the offset difference over 20 seeds fell from 0.91 mV to 0.31 mV sigma.

Bias line after a long power-down
---------------------------------

The filter capacitor on the PMOS line held its charge through 1.2 us of PD, but nothing
held it through a long one. A refresh leg now keeps the line at its operating level in
PD. Its first version, narrow devices scaled by W/L, held the line 53 to 96 mV off,
because narrow devices in this kit do not follow W/L. The leg now uses the widths of the
main branch with long channels, and holds the line within 2 to 12 mV.

Drifting supply current in transient
------------------------------------

The bias wake bench read a comparator supply current that crept by 2% over 1 us while
every node voltage stood still to six digits. The drift came from the trapezoidal
integration of the source current. Benches that read a source current now use the Gear
method, with which the current is flat and the wake settles in 42 ns at tt.

Top of the range lost at ss_cold
--------------------------------

At ss_cold x = 490.5 converted to 507, and the full-scale points read 511. X1 stopped
21 mV short of the 0.8 V top step, because S1 was a CMOS switch that hardly conducts
there. The NMOS had 0.9 V of gate drive against a threshold that the body effect raises
to about 0.9 V, and the PMOS saw 0.8 V against a 1 V threshold.

Three fixes were tried, each with the convert or rampnet lock bench at all three corners:

- The S1 NMOS in an isolated p-well tied to RAMPC. The code error at ss_cold fell to
  0.56 LSB, but tt and ff_hot broke at the bottom of the range (x = 37.4 read 0 at
  ff_hot). After an early lock the staircase climbs on to 0.8 V while X1 holds 0.24 V, so
  the well forward-biased the junction on X1 and charged it.
- The same well, switched to VSS while S1 is open. The well's swing then coupled into X1
  through its junctions and shifted X1 down by 0.9 to 3.5 mV at lock, in proportion to
  the level. That is the downward shift that empties codes below a coarse boundary.
- A bootstrapped S1. While it is on, its gate sits about 1.5 V above RAMPC on a 150 fF
  capacitor that charges while the switch is open. This is the design now. With the
  3 um dummies, X1 moves by -0.22 to +0.58 mV at lock over the three levels and corners,
  and the code error is 0.48 to 0.73 LSB at the three corners.

Offset of the input pair through the auto-zero
----------------------------------------------

With C1 and C2 at 4 pF the offset difference of CMP1 and CMP2 was 0.39 mV sigma over 20 seeds
at tt, which alone gives 1.0 LSB of DNL at three sigma below a coarse boundary. A sensitivity run
(a 5 mV source in series with each gate in turn) showed that two thirds of it came from the input
pair and the mirror, whose offset the auto-zero should have stored. The first-stage load was a
diode that carried the pair's imbalance current, so the stage's gain moved with the pair's offset,
and the residual at the second stage (the AZ switch's charge and the third stage's trip point)
was divided by a gain that differed from copy to copy. The load is now a linear element across a
1:1 mirror, which carries no current when the pair is balanced, Cc is 150 fF instead of 30 fF, and
the third stage is built like the second, so it trips close to the level that the auto-zero
leaves. The current figure, with its run, is in the
design review (case R5).

Comparator slowed by long second-stage devices
----------------------------------------------

The first comparator with the linear load used W = 2, L = 1 devices in its second and third stages
for matching. It recovered from a large overdrive so slowly that a 2 mV step took 43 ns at tt,
because the second stage slews its output node through 2.5 uA. The stages now use W = 1,
L = 0.5 devices and 5 uA.

Bias wake lost to a crossbar current
------------------------------------

With the third stage an exact copy of the second, its output sat mid-rail during the auto-zero
and the output inverter drew a crossbar current that followed every millivolt of the bias line.
The comparator supply current took 76 ns to settle within 2% after PD. The third-stage NMOS is
now twice as wide as its copy, so its output rests low during the auto-zero (48 to 54 ns at the
three corners).

Offset bench with both comparators tripping together
----------------------------------------------------

The offset bench drove X1 and X2 from one slow ramp, so both comparators tripped within a few
nanoseconds of each other. In one seed of twenty CMP2 tripped first, and its output edge kicked
the shared PMOS bias line through the third-stage current source and delayed CMP1 by 40 ns, which
read as 0.41 mV of offset difference. In a conversion the two never decide together in the fine
phase, since X2 sits half a step below X1. The bench now locks, so X2 crosses the input about
0.6 us before X1, and reads each trip point on X.

Full-scale conversion after a long PD
-------------------------------------

A conversion at x = 495.875 held 100 ns after PD, starting from discharged S1 and S2 bootstrap
capacitors, read 511 at ss_cold against 500 from the settled state. The capacitors only charge
while LOCK is high, which after power-up or a long PD happens first at the lock of that
conversion, so S1 ran with a plain gate and X1 never reached the top step. LOCK is now held high
through PD and reset and falls one clock after PD is released, so the capacitors are charged
before every wake. The wake bench now starts this conversion from the discharged state (no code
shift at the three corners).

Break-before-make at its limit
------------------------------

The new measurement of rampnet's gaps gave 0.20 ns between S3/S4 off and S5/S6 on at tt, and less
at ff_hot. The two inverters that set the gap now have L = 1 instead of 0.5: 0.68 ns or more at
ff_hot in the signoff run of 2026-12-23, on the extracted rampnet.

Plate tracking at ss_cold
-------------------------

The input plates returned from X to the column with a full-scale difference were 0.13 LSB off
after 28 clocks at ss_cold, against a budget of 0.1 LSB. Most of it is the column's own recovery
through 20 kohm with the MIM capacitors at their high corner, and S_in (29 kohm at 0.8 V at
ss_cold) adds about 0.015 LSB. The plates now track for 30 clocks (0.083 LSB).

Lock shift from wiring in the first rampnet layout
--------------------------------------------------

The first extraction moved the lock shift from -0.08 to -0.55 mV at tt. X1's track ran between
S1's two gate lines and beside the dummy's lk lines, and g1 falls about 2.6 V when S1 opens. The X
tracks now run at the bottom of the channel with VSS beside them.

Half step lost to coupling in the capacitor array
-------------------------------------------------

The first array routed X1 and X2 lines side by side, with 13.7 fF from X1 to X2 and 12 fF from
each X to the other capacitor's bottom plate, and 11.5 fF from each X to VSS. At lock these pull
X1 down with X2 and hold X2 up, so X2 sat 15.73 LSB below X1 and the boundary step on the extracted
core was 0.47 LSB. Each X line now runs on metal 4 with its own bottom plate beside it and under
it, and no X line is beside the other net. The cross couplings are gone, X to static nets is
2.3 fF, and the boundary step is 0.21 to 0.22 LSB.

Comparator slowed by its wiring
-------------------------------

The drawn comparator is about twice as slow as its schematic: the 15 mV delay went from 4.6 to
9.8 ns and the fine delay from 10 to 16 ns at tt, mostly from wiring on n2 and n3. Reordering the
row brought n2 from 7.2 to 5.1 fF and n3 from 12.8 to 9.2 fF. Both delay rows are met on the
extracted cell, but a 2 mV step now takes 32 ns at tt against the plan's 30 ns.

Tail current off in the drawn comparator
----------------------------------------

The first comparator layout drew the 12 um tail source as six 2 um fingers and gave 17.1 uA
where the schematic gives 12.3 uA. Fingers of 2, 4 and 12 um fall in different model bins, so they
do not track the 4 um bias diode. The tail and the third-stage source are now drawn as 4 um
fingers, the width of the diode. The second-stage source is one 3 um device in schematic and
layout alike, and gives 0.79 of the diode's current where its width alone would give 0.75.

Shorts from the first wiring helper
-----------------------------------

The first rampnet layout shorted X1 to X2 and then bot1 to bot2. The straight-wire helper extended
each end by half the width, so a short stub reached into the next line. Wire ends are now flush
and stubs are drawn as plain boxes.

Mirror dummies on d1
--------------------

Dummy transistors at the ends of the first-stage mirror, with source and drain on d1 and the gate
on VSS, were not dropped by LVS, and with the gate on d1 they would have added about 25 fF to d1.
The dummies are now poly lines beyond the diffusion, tied to VSS.

Poly resistor outside the device set
------------------------------------

The first linear load of the comparator was a 150 kohm res_high_po_0p35, which is not one of the
specification's devices (nfet_01v8, pfet_01v8 and cap_mim_m3_1). It is now an NMOS in triode with
its gate on VDDA (W = 0.42, L = 8). Three things followed from it:

- Its resistance rises at ss_cold, where the first stage gains about 12 instead of 7, and the
  auto-zero loop's phase margin fell to 57 deg. The second stage's source went from 5 to 4 uA
  (W = 3), which lowers the loop's unity gain (71 deg or more at ss_cold on the extracted cell).
- Near threshold at ss_cold the triode device is not linear, and the offset difference there
  rose to 0.24 mV sigma. The mirror is now W = 3, L = 1 instead of L = 2, so d1 sits lower and the
  load has more gate drive. A W = 9, L = 2 mirror did the same but slowed the drawn comparator past
  its delay rows with the capacitance on d1.
- An L = 4 load kept the phase margin without the other changes but doubled the offset
  difference.

First conversion after power-up at ss_cold
------------------------------------------

With the triode load the first conversion of the convert bench, which starts from the operating
point with PD high, read 19 against 12 for the same input later, and the code error at ss_cold
reached 2.1 LSB. In PD a2 and n2 floated (the operating point put them at -0.67 V), and at wake a2's
return to its level kicked o1 up by about a volt through Cc. The triode load, nearly off at that
level, took longer than the wake to bring o1 back. An NMOS switch now holds n2, and a2 through the
closed AZ switch, on VBN through PD, within about 60 mV of their operating level.

Bottom plates still settling at the lock
----------------------------------------

The first model runs put every code 2 to 3.5 LSB high on the transistors (convert bench, dark inputs
at x = 8 read 10 to 11 at tt and ss_cold), so the two-point correction placed code 511's lower edge
near x = 507 and the top 4 LSB of the range were lost. No row saw it, because the code error is
taken after that correction. Each staircase step pushes the bottom plates of C1 and C2 up through
the capacitors, and they settle back to VREF and VREFH through S3, S4 and the references' 200 ohm.
With S3 and S4 at W = 2 (about 1.1 kohm at ss_cold) bot1 was still 3.8 mV above VREF when the lock
froze X1, and X1 ended 5 mV below the staircase level. S3 and S4 are now W = 8 and S5, S6 W = 4. X1
now locks 1.2 to 1.8 mV low at ss_cold (model_slice runs), the dark inputs read 8 (convert bench,
ss_cold, 2026-12-23) and the corrected edge of code 511 lies within 1.3 LSB of x = 511 at every
corner (project row ``model_range``).

Codes 509 and 510 at ff_hot
---------------------------

At the top step no later lock exists, so an input a few LSB below 0.8 V must be decided by CMP1
within about two clocks at 1 to 2 mV of overdrive, before the fine ramp takes X1 back below the
input. The drawn comparator needs 47 ns for 2 mV at ff_hot (27 ns on its schematic). A column run
of eight inputs from x = 508.5 to 510.5 at ff_hot, outside CI, read 511 for all of them, and code
510 is empty in the model (DNL -1).
Code 510 needs the comparator's step delay at small overdrive, d = a + K / overdrive, with K at
most about 55 ns mV (model sweeps of codes 505 to 511 with the ff_hot parameters); the drawn
comparator has K = 80 ns mV at ff_hot, 53 at tt and 39 at ss_cold. Attempts, each with
``benches/cmp_step.sp`` at ff_hot on the extracted comparator:

- S3 and S4 widened (the note above): X1 locks higher, but the margin that CMP1 must decide on at
  the top step is set by the code, not by X1's level, and code 510 stays empty.
- Third-stage source XM8 from W = 4 to 6 (8 uA): 2 mV delay 48.2 ns against 47.0 ns.
- First-stage triode load from L = 8 to 16 (more gain): 2 mV delay 42.4 ns, but the 15 mV delay
  rose to 14.2 ns, past the project's 13 ns row.
- XM7 and XM8 at half width, which halves the gate load on n2, the node that integrates a small
  overdrive: 2 mV delay 39.2 ns (K = 60 ns mV), 15 mV delay 13.4 ns, past the 13 ns row.

Without any wiring at all the extracted comparator reaches K = 45 ns mV, about the limit, and the
wiring on n2 alone costs 13 ns of the 2 mV delay. Closing the row needs a comparator with about
twice the small-signal speed at ff_hot, or a layout with almost no wire on n2. The row stays in
``signoff/pending`` with its figure.

Offset difference at the edge of its budget
-------------------------------------------

The project's row ``offset_budget`` holds sigma of the CMP1-CMP2 offset difference (offset bench,
20 seeds) to 0.18 mV at every corner, so that three sigma plus the boundary step stays within the
0.8 LSB DNL limit. Before S3 and S4 were widened it read 0.161 mV at ss_cold and 0.134 mV at ff_hot.
The wider switches add devices to rampnet, so every seed draws a new set of device offsets for the
comparators, and the sign-off run of 2026-12-23 read 0.184 and 0.189 mV. The same 20 seeds in a
deck composed in another order read 0.168 and 0.170 mV. The true sigma is thus close to 0.17 mV,
and a 20-seed estimate passes or misses 0.18 mV by chance. Runs of the 0.5 V model slice with the
mismatch of one block or device group switched off (ff_hot, 20 seeds) put most of it in the
comparators' input pair: 0.118 mV with every device drawn, 0.076 mV with the pair nominal, 0.029 mV
with both comparators nominal. Attempts on the extracted comparator, offset bench at ff_hot with
20 seeds and ``cmp_step``:

- Input pair at L = 0.5 instead of 0.25: 0.139 mV, but the 15 mV delay rose to 13.1 ns, past the
  project's 13 ns row, and the 2 mV delay to 55 ns.
- Input pair at twice the width (W = 16): 0.135 mV at ff_hot and 0.157 mV at ss_cold, with the 15 mV
  delay at 12.9 ns before any added wiring and the 2 mV delay at 53 ns, which empties more of the top
  codes.
- Twice the pair width and 20 uA of tail current: 0.115 mV at ff_hot and a 15 mV delay of 11.8 ns,
  but 0.198 mV at ss_cold.

None holds the row at both corners with the delay rows met, and the row stays in
``signoff/pending`` with its figure. The model bench takes its own sigma of the same difference at
the fine-ramp slope (0.145 mV at ss_cold, 0.129 mV at ff_hot) and finds the largest DNL at three
sigma to be 0.56 LSB, inside the 0.8 LSB that the row protects.

Co-simulation image not found in a clone with capitals in its path
-------------------------------------------------------------------

Clean-clone CI runs in a folder from mktemp (whose name has capitals) stopped in the agreement bench:
twice its column run hung at start, with ngspice in Cosim_setup and the Icarus thread in run_vvp,
and once every conversion read code 0 with "mismatched XSPICE/co-simulator input counts: 5/0". The
log held the cause: ngspice lowers the case of the netlist, sim_args included, so the absolute path
to build/column_ctrl.vvp pointed at no file. Earlier CI runs in lower-case folders passed. signoff's
own decks were not hit, because signoff links the image into each run folder under a lower-case
name. The model's block runs now do the same: model/characterise.py links every sim_args file into
the run folder as cosimN.vvp and refers to it there. A deck composed in a folder named with capitals
then runs with its ports found.

Bottom plates floating at the lock
----------------------------------

At the lock S1 and S2 open first, then S3 and S4 open and S5 and S6 close with a break before the
make. While the bottom plates float in that gap, the fall of S3's and S4's gates couples their
channel and overlap charge onto bot1 and bot2, about 100 fF each, and X1 and X2 follow them down by
about 35 mV for 2 ns. At every step but the last CMP1 has decided before the lock, but at the forced
lock of step 16 it is still integrating a few mV of overdrive, and the dip takes that back: with the
first design x = 508 to 511.75 all read 511 at tt and ff_hot, and codes 509 and 510 were empty at tt
(``make top``, see the linearity note). The ``rampnet_lock`` bench now prints the excursion of X
outside the band between its level before LOCK and its locked level. On the extracted rampnet of
that design it was 41, 37 and 46 mV for X1 and 21, 18 and 26 mV for X2 at tt, ss_cold and ff_hot.

Most of the dip forms while S3 is near its threshold, where it still conducts too weakly to hand the
released charge back to VREF, and then from the gate overlap once it is off. The attempts below were
run in the ``rampnet_lock`` bench on the extracted rampnet with the timing network edited in the
netlist, outside CI, and give the worst X1 and X2 excursion over the three corners:

- Half-width dummies on bot1 and bot2 driven by lkd, by a delayed lkd1, or by an inverter on ref_on:
  the dummy's channel forms either while S3 still conducts, so VREF supplies it, or after S3 is off,
  so the dip is followed by a rise of the same size (X1 16 to 26 mV down and up to 32 mV up).
- S3 and S5 gates from matched inverter buffers: their fast edges split the channel charge evenly,
  and the dip grew to 55 mV.
- The S3 and S5 gate nodes shorted by a pulse-driven transmission gate, so their gate charges move
  in equal and opposite steps: 22 mV, because S3's gate holds its channel charge while S5's is off.
- A small S3 and S5 that alone bridge the gap, the wide ones switching while a small one holds the
  plate: 19 to 25 mV, since the small switch cannot hold the plate against the wide one's charge.
- Added bottom-plate capacitance, as an ideal 0.3, 0.5 and 0.9 pF to VSS: 11, 8.6 and 5.9 mV, and
  the plates recover more slowly once S5 is on.
- ramp_on started by a delayed lkdb, so that its rise overlaps the fall of ref_on throughout S3's
  turn-off: the plate dip cancels, which leaves only the part from S1's opening (X1 6.9 to 9.1 mV),
  but ramp_on then passes 0.85 V before ref_on at tt and ff_hot, and the break-before-make gap
  falls to -0.4 ns. A longer delay restores the gap at ss_cold only.

The design now cross-couples the non-overlap NOR gates directly (ref_on = NOR(lkd, ramp_on),
ramp_on = NOR(lkdb, ref_on)) in place of the delayed feedback, so ramp_on starts to rise while ref_on
is still falling. S5 and S6 are drawn like S3 and S4, two 4 um fingers with the plate outside, so
their gate overlap on the plate equals that of S3 and S4, and the lkd pull-down of ref_on has
L = 2, so S3 and S4 turn off slowly enough to hand most of their channel charge to the references.
On the extracted rampnet (``signoff run signoff/rampnet.toml``, 2026-12-23) X1's excursion is 13.6,
18.5 and 9.0 mV and X2's 6.4, 4.7 and 8.2 mV at tt, ss_cold and ff_hot. The smallest
break-before-make gap is 0.31 ns, at ff_hot.

What remained had two parts. At ss_cold ramp_on starts to rise only when ref_on is below about
0.66 V, the NOR's PMOS threshold, so about 12 mV of the plate dip was left. And X rose by 4 to 8 mV
above its band at every corner. The model's comparator showed that what a decision loses is the
dip's area, up to 34 mV ns of X1 at ss_cold, rather than its depth. Two more attempts followed, in
the same harness on the extracted rampnet of the design above:

- MIM capacitors from each bottom plate to VSS, which hold the plates while they float: 0.5 pF left
  X1's excursion at 4.8, 4.9 and 6.2 mV and its area at 5.1, 8.7 and 2.3 mV ns (tt, ss_cold,
  ff_hot); 1 pF left 4.3, 3.4 and 5.3 mV and 1.8, 3.7 and 0.4 mV ns. The dip is then about 3 mV at
  every corner, and the rest is a rise of the plate as S5's channel forms and draws its charge
  partly from the plate.
- On top of 1 pF, a slower rise of ramp_on (its lkdb PMOS at L = 1), so that RAMPF supplies more of
  S5's channel: X1's excursion fell to 3.5, 3.4 and 3.7 mV, but the plates float longer and the
  area grew to 6.7, 12.6 and 4.6 mV ns, which costs a pending decision more than the peak saves.

The design keeps the 1 pF capacitors (XCp1, XCp2, drawn beyond the bootstrap capacitors). On the
extracted rampnet (``signoff sim signoff/rajramp_column.toml rampnet_lock``, 2026-12-23) X1's
excursion is 4.3, 3.4 and 5.3 mV and X2's 3.5, 3.1 and 4.0 mV at tt, ss_cold and ff_hot, the lock
shift -0.37, -0.43 and -0.35 mV and the break-before-make gap 0.31 ns or more. The rows
``lock_excursion_x1`` and ``lock_excursion_x2`` (3 mV) stay in ``signoff/pending`` with these
figures; what is left is the forming channel of S5 and S6 against the 1 pF.

Model memory growing with every conversion
------------------------------------------

A 65,536-conversion record in the real-number model was stopped for want of memory. vvp grew by
about 320 kB a conversion, to 325 MB after 1,000 conversions and 2.7 GB after the 8,449 of one
sweep. Short Icarus cases showed that Icarus 13.0 never frees the threads of a fork ended by
join_any and disable, nor a thread disabled while it waits on an event, about 2.7 kB each. The ramp
source waited for each update in such a fork, about 120 times a conversion, and the comparator
drivers and the bench's hang check did so more rarely. Each wait is now a plain delay in a named
block that the hold, a new comparator schedule or the next conversion disables, and a disabled delay
frees its thread. vvp now peaks at 11 MB for a sweep and 11.7 MB for 65,536 conversions, and the
codes of a sweep are identical byte for byte.

Convert bench past signoff's 30-minute limit
--------------------------------------------

In the clean-clone CI run on 6ffb05d the convert bench at tt gave no value: ngspice had not finished
its 16 conversions when signoff's 30 minutes ran out. The same deck alone on an idle machine took
22 min 21 s (``make convert``, 2026-12-23), against about 14 minutes when the README's earlier CI
run timed the whole sign-off at 18 min 28 s, so under CI's load of eight ngspice processes it sat at
the limit. The column decks ran with a step bound of 0.1 ns. Two conversions of the convert deck at
tt with bounds of 0.1 and 0.5 ns gave the same codes; the comparators' falls in the fine phase moved
by 0.13 ns at most (0.013 LSB of the fine ramp) and X1's locked level by 10 uV, with 26,808 against
11,407 time points. The convert, function and wake decks now run with a 0.5 ns bound, which takes
about 1.7 times less time.

Model too kind at the top of the range
--------------------------------------

After the lock change the transistors at tt read 511 from x = 508.0, while the model read 509 at
x = 508.25 and 508.5 and 511 only from 508.75 (``make top`` at tt), so the agreement bench's
top_diff_lsb was 2. The model had no lock transient, and a comparator's rise, once scheduled at the
staircase step, kept its time to the end, even while the fine ramp took X's overdrive down. Three
changes were tried, each in ``signoff sim crossings/top.toml top_model`` at tt against the
transistor codes of ``make top``:

- X dipping by the slices' depth for the slices' span after every lock, which cancelled a pending
  rise: every code from 506 to 510 was lost at ff_hot, where the transistors keep most of them.
- The dip's area (from the model slice, X below its locked level over the 10 ns after LOCK) added to
  a pending rise as area / overdrive, with the rise otherwise kept: x = 508.25 still read 509.
- The rise as an integrator: the output rises once the overdrive integrated from step_delay_ns after
  the crossing reaches step_charge, both from the comparator step bench as before, so a steady
  overdrive gives the same delay as the old model. Unlocked, the overdrive is the level that X
  settles to; locked, it is X's own, which the fine ramp takes down; the lock takes the dip's area
  back. With the rampnet of that time this model read 511 from x = 507.75 at tt, a quarter LSB
  before the transistors; with the present rampnet it reads 511 from 508.0, 508.0 and 508.25 at tt,
  ss_cold and ff_hot, against the transistors' 508.25, 508.5 and 507.75 (``make top``).

The third is kept. Its lock parameters, dip1 and dip2 at the three slice levels, are new figures of
the model slice bench (``dip1_mvns``, ``dip2_mvns``), which the model bench and the agreement bench
take at each corner as they take the lock error. With it the model bench's DNL and INL and the logic
bench's range check miss at the top, as the transistors do, and the planted CMP2 fault, which the
logic bench guards, cannot be caught there until the top codes come back; all are listed in
``signoff/pending``.

Comparator with a clamp and an auto-zeroed third stage
------------------------------------------------------

Code 510 needs a comparator that decides 1 to 2 mV within about two clocks after the previous
step's -35 mV. Probed in ``cmp_step`` at tt, the earlier comparator's n2 railed at 1.79 V on -30 mV,
and a 2 mV overdrive then brought it back to the trip point near 0.7 V with its own small imbalance
current, which was most of its 34 ns. The comparator now has a clamp on n2, an auto-zeroed third
stage and a two-row drawing. What failed on the way:

- The clamp pair (gate and drain on n2 against a wide device on VBN, a 5 uA tail from VBN) holds n2
  about 200 mV above its auto-zero level, but leaks into n2 near the trip, so the second stage gains
  about 5.6 in place of about 100. The un-zeroed stage after it then came through: 0.21 mV sigma of
  the offset difference at ff_hot (40 seeds, schematic). The third stage is therefore auto-zeroed
  on its own 50 fF capacitor, and the old third stage follows it as a ratioed fourth stage.
- That fourth stage, equal to its input stage, rested low during the auto-zero in one seed of ten
  and sent a full pulse out as AZ opened. M7 now has a fifth of the W/L, about 60 mV of margin.
- Offset outliers of 0.4 to 0.65 mV in a few seeds at ss_cold came from the mirror's current
  mismatch, which the triode load turned into a shift of o1 until the load left triode: 20 mV on XM4
  moved the trip point by 0.6 mV, 10 mV by nothing. The mirror is now W = 6, L = 2 and the load
  L = 6. A dummy on a2 and a delayed third-stage switch, both tried, made the offset worse at ff_hot.
  The clamp's leak, which follows its own mismatch, was the largest part left at ff_hot (about 1% of
  a millivolt on XMca or XM5 at the input), so XMcb is twice as wide.
- The first drawing missed ``bias_wake`` by far (73 to 80 ns against 60, about 30 on the schematic).
  PD's wiring beside VBN kicked the NMOS line at PD release, and the clamp tail, the first current
  source in the comparator with its gate on VBN, followed the line's 40 ns recovery; with the tail's
  gate held at a fixed level in a diagnostic copy the figure was 30 ns. XMcb at L = 0.25 (a quarter
  of its gate area on VBN) gave 66 to 75 ns, PD kept off the track beside VBN 58 to 67 ns. A filter
  on the tail's gate (an NMOS of L = 8 and a MIM) gave 86 to 91 ns, degenerating the tail 30 ns at
  ss_cold only, and narrower sources on VBP nothing. A small NMOS with its gate on pdb and both
  ends on VBN (XMkc) now puts back the charge that PD takes: 30.0 ns at every corner.

On the extracted cell (``signoff sim signoff/rajramp_column.toml`` with cmp_step, model, offset and
bias_wake, 2026-12-24) the 2 mV delay is 13.5, 13.5 and 14.9 ns at tt, ss_cold and ff_hot (34, 28
and 48 before), and the model bench gives ``dnl_min`` -0.75 and -0.62 LSB at ss_cold and ff_hot
(code 510 at 0.25 and 0.375 LSB, where it was empty).
The offset difference is 0.095 to 0.161 mV over the 20 seeds and about 0.09 and 0.13 mV over 40
seeds of a scratch copy of the offset deck at ss_cold and ff_hot (outside CI, on the cell before
XMcb went to L = 0.25 and XMkc was added). CI figures are in the README.

Offset margin at ff_hot
-----------------------

The row ``offset_budget`` holds the 20-seed sigma of the CMP1-CMP2 offset difference to 0.18 mV,
and a true sigma of 0.14 mV or less would hold it for any draw of seeds. ``make offset`` (40 fixed
seeds, extracted cmp, commit 06903dd with the target added, 2026-12-24) gives 0.101, 0.103 and
0.158 mV at tt, ss_cold and ff_hot, so ff_hot has no such margin: a 20-seed estimate of a true
0.158 mV passes 0.18 mV about four times in five. What was tried:

- XMcb back at L = 1 from 0.25, since its mismatch sets the clamp's leak into n2 and XMkc now
  cancels PD's charge on VBN: ``bias_wake`` rose to 68 to 72 ns against 60 (``signoff sim`` of
  bias_wake and cmp_step at the three corners), so the offset was not run.
- A threshold sensitivity of the schematic cell at ff_hot (each device's VTH moved by 2 mV in
  cmp_step, weighted by the kit's VTH mismatch for its area) adds up to 0.025 mV a comparator,
  0.035 mV for the difference, the input pair 0.017 mV each, a fifth of the figure.
- The kit's continuous models draw mismatch as a threshold shift scaled by 1/sqrt(l w mult), and
  mult enters nothing else, so a scratch copy of the offset bench at ff_hot (40 fixed seeds, cells
  from the CI run on commit 96c6cd0) took one device group's mismatch out at a time with
  mult = 1e12. All devices: 0.158 mV. Both comparators without mismatch: 0.017 mV, so sh, rampnet
  and bias add almost nothing. With the mismatch of one group of the comparators alone, less that
  0.017 mV in quadrature: the second stage's input XM5 0.096 mV, the input pair 0.076 mV, the clamp
  device XMca 0.070 mV, PD and AZ gating and the output stages 0.047 mV, the auto-zero switches
  0.044 mV, the VBN and VBP devices 0.029 and 0.026 mV, the mirror, the triode load and the third
  stage 0.005 mV or less. The sum in quadrature is 0.160 mV.

The cmp_step sensitivity ran on the schematic without the clamp's operating point that the offset
bench sees, which is why it missed XM5 and XMca. Both sit on n2: the auto-zero leaves n2 at XM5's
own gate level, the clamp's leak near the trip follows n2 against XMca's threshold, and a threshold
step on either moves the trip. Four times the gate area on XM5 and XMca would halve their parts and
give about 0.12 mV, but n2 is the node that sets the 2 mV delay, so the change needs the
comparator's delays, its auto-zero loops and its drawing redone. The margin stays open in
``signoff/pending`` with its figure and these three attempts.

Lock change below the model's
-----------------------------

The 12-bit sweep across a lock change (bench ``sweep12``, tt, extracted core, 2026-12-24) found
the lock moving from step 5 to step 6 between x = 152.75 and 152.875 on the transistors, where the
model moves it near x = 155.8. CMP1 thus needs about 8.5 mV at step 5 on the transistors and
about 5 mV in the model to decide before the lock flop samples. A copy of the waveform deck at
x = 152.875 (tt, 0.1 ns step, outside any make target) shows why. After the staircase step X1 - VIN
goes from -29.4 mV to -8.9 mV in 1 ns and to -0.1 mV in 4 ns, and then creeps up with a time
constant near 5 ns, to 5.1 mV at 8 ns and 7.6 mV at 14 ns. CMP1 rose 10.6 ns after X1 crossed
VIN, about 0.1 ns too late. The model's X1 follows the staircase with the single 2.08 ns time
constant of its slice run, which has 98% of the step at 8 ns, so its CMP1 sees the whole
overdrive sooner.

The tail is the charge that the step puts on the bottom plate through C1, which returns to VREF
through S3 and the reference's source impedance. In 9 bits the position of the lock change does
not matter, because CMP2 gives the same code at either lock. In 12 bits it moves the fall-back of
the code by about 3 LSB, and its size is the same (1 LSB12 on the transistors, 1 LSB12 in the
model at its own change). The model needs a second, slower time constant on X1, fitted from the
slice run, and the case stays in ``signoff/pending`` until it has one.

Half-clock path into the 12-bit code
------------------------------------

The first 12-bit logic read the falling-edge samples on the rising edge, and the counts that they
set fed the code flops, which load on the falling edge, through the 12-bit arithmetic. That path
had half a clock, and the flow measured -3.64 ns of setup slack at the slow corner before
placement. The counts are now kept on the falling edge, and the code takes the last falling sample,
read on the edge that loads it, directly. Every path into CODE and FRAC has a whole clock, and the
routed slack is 0.338 ns (setup) and 0.170 ns (hold) at the worse corner.

Phase sources in the column benches
-----------------------------------

Eight phase sources through 200 ohm with 200 ps edges put 16 breakpoints a clock into the
transient. A run of three 12-bit conversions at tt took 385 s of wall time with them, 116 s with
the phases as digital sources into the co-simulated logic and 76 s with the phases held. The
12-bit benches therefore drive the phases digitally, and the bench ``phases`` shows the column's
phase buffers. Holding the phases low through the buffers in the 9-bit benches still slowed them
by about a fifth, with the sign-off run at 35 minutes, so those benches hold the phases as digital
lows too.

Phase bench without the corner supply
-------------------------------------

The first sign-off run with the 12-bit mode stopped with an error on the row ``phase_skew``: the
deck ``phases`` fed its buffers from the parameter vddd and never used the corner's vdd, so signoff
could not tell that it ran at the corner. The buffers' supply is now {vdd}, which equals VDDD at
every corner, and the row runs at all three.
