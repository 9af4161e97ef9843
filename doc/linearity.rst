Linearity at a coarse boundary
==============================

Codes just below a coarse boundary are where the DNL limit (0.8 LSB, 0.5 LSB stretch) is hardest
to meet. An input a few LSB below the boundary at 32k locks one step late, because CMP1 has too
little overdrive to decide in the 15 ns before the lock flop samples it. CMP1 then never falls in
the fine window and CMP2, half a step lower, gives the code. Above the boundary CMP1 decides again.
The codes therefore pass from CMP1 to CMP2 at a point a few LSB below the boundary (the lower
handover) and back to CMP1 at the boundary (the upper handover). Every offset that CMP1 and CMP2
do not share lands in the code at a handover.

Terms
-----

We write g for the fine-range gain (the share of the fine ramp that reaches X through C1 against
the load on X), h for the step, in LSB, by which X2 sits below X1 after lock, and Delta for the
offset of CMP2 against CMP1, in LSB, at the fine-ramp slope. Working the code edges of both
comparators through a late lock gives

- lower handover: DNL = 16 (1 - g) + (16 - h) + Delta,
- upper handover: DNL = (h - 16 g) - Delta.

The two systematic parts add up to 32 (1 - g), the share of a coarse step that the fine window
misses. With X2 placed exactly 16 g below X1 all of it would sit at the lower handover. The
mismatch part Delta enters both with opposite signs, so the worst code is the lower handover at
Delta = +3 sigma.

Delta has two parts. The offset bench reads each comparator's trip point on a ramp of 30 mV/us
after lock, with X2 crossing the input 0.6 us before X1, so that each decides alone as in a
conversion. The fine ramp is four times faster, so the spread of the comparator delay adds
(117 - 30) uV/ns times the delay sigma of the difference. The delay sigma of one comparator is
0.49 ns at tt, 0.41 ns at ss_cold and 1.25 ns at ff_hot
(``signoff sim signoff/rajramp_column.toml cmp_step --corner C --samples 20``, extracted
comparator, 2026-12-23). No row of the sign-off holds this part; the project's rows hold the
boundary step and the offset bench's sigma.

Figures
-------

From ``signoff run signoff/rajramp_column.toml`` on 2026-12-23, with rampnet and cmp extracted from
their layouts (capacitance only) and sh and bias as schematics. These figures were taken before S3 and S4 were
widened (see the design failure notes). The later sign-off run of the same day gives a boundary
step of 0.21, 0.20 and 0.23 LSB and an offset sigma of 0.100, 0.184 and 0.189 mV at tt, ss_cold and
ff_hot, with the new seeds that rampnet's added devices bring. The model's DNL over every code,
below, is the figure that the specification judges. The fine_gain bench locks two
slices, at 0.2375 V and at 0.8 V. Each term below is the worse slice, and the boundary step is the
worse slice's sum. The offset sigma is over 20 fixed seeds (rows offset_diff and offset_budget).

.. list-table::
   :header-rows: 1

   * - Term
     - tt
     - ss_cold
     - ff_hot
   * - fine-range gain g (X1)
     - 0.9902
     - 0.9912
     - 0.9893
   * - 16 (1 - g), LSB
     - 0.16
     - 0.14
     - 0.17
   * - 16 - h, LSB
     - 0.05
     - 0.05
     - 0.05
   * - boundary step (row boundary_step), LSB
     - 0.20
     - 0.19
     - 0.22
   * - h - 16 g (upper handover), LSB
     - 0.10 to 0.13
     - 0.08 to 0.11
     - 0.11 to 0.14
   * - offset difference, sigma, mV
     - 0.074
     - 0.161
     - 0.134
   * - delay spread at the fine slope, sigma, mV
     - 0.060
     - 0.051
     - 0.154
   * - Delta, sigma, mV (both parts)
     - 0.095
     - 0.169
     - 0.204
   * - 3 sigma of Delta, LSB
     - 0.24
     - 0.43
     - 0.52
   * - worst boundary DNL at +3 sigma, LSB
     - 0.45
     - 0.62
     - 0.74
   * - worst boundary DNL at -3 sigma, LSB
     - 0.37
     - 0.54
     - 0.66

At plus and minus three sigma of Delta the boundary DNL is within the 0.8 LSB limit at every
corner. Delta leaves out the mismatch of the locked levels (see Other terms), so this is not a
three-sigma bound for a column. The 0.5 LSB stretch is met at tt only. The project's
rows hold the boundary step at most 0.33 LSB and the offset difference at most 0.18 mV sigma at
each corner. The real-number model takes the same terms and judges DNL over every code.

With the present comparator the offset difference is 0.095, 0.115 and 0.161 mV sigma over the 20
seeds of the CI run named in the README. Over 40 fixed seeds (``make offset`` on commit 06903dd,
2026-12-24) it is 0.101, 0.103 and 0.158 mV at tt, ss_cold and ff_hot. At ff_hot that leaves the
row about one chance in five of missing on another draw of 20 seeds, and the margin is listed in
``signoff/pending`` (design failure note "Offset margin at ff_hot").

How it was closed
-----------------

The first landing had 2 pF capacitors and a diode-loaded first stage in each comparator. Block
runs at tt gave g = 0.9845 (a boundary step of 0.49 LSB) and an offset difference of 0.39 mV sigma,
so the lower handover reached 1.5 LSB at three sigma. The changes, in order:

- C1 and C2 went to 4 pF (eight 0.5 pF units each), which halved the boundary step on the
  schematic (0.25 LSB). X1 then settles through S1 to about 2.4 mV short of the staircase level at
  lock at ss_cold. That shortfall is common to every code, and the two-point correction removes it.
- The comparator's first stage got a linear load (an NMOS in triode), its offset storage went
  from 30 to 150 fF, and its third stage was built like the second (see the design failure
  notes). The offset difference fell to 0.07 to 0.16 mV sigma.
- The first drawn capacitor array coupled X1 to X2 and each X to the other bottom plate, which
  raised the boundary step to 0.47 LSB on the extracted core. The re-routed array keeps each X line
  between its own bottom plates (0.19 to 0.22 LSB).

Other terms
-----------

- The lock shift of X1 and X2 (rampnet_lock, -0.07 to +0.09 mV over the three levels and corners)
  is common to both, and its level dependence is held by the row lock_shift. Its mismatch is not
  common. The difference between the locked levels of X1 and X2 varies from column to column and
  lands at every handover like Delta, and neither the offset bench nor the model's three-sigma
  cases include it.
- The CMP1 and CMP2 offsets themselves (about 0.4 to 1.2 mV, mostly the charge of the AZ switch)
  and the fine delay (12 to 18 ns, against the 10 ns that fine sampling one clock late cancels)
  move every code alike, and the two-point correction removes them.

The model over every code
-------------------------

The model bench (``benches/model_bench.py``) simulates the blocks at its corner on the extracted
core and takes the model's parameters from those runs: three column slices locked at 0.2375, 0.5
and 0.8 V (``benches/model_slice.sp``) give the lock error of X1, the half step, both fine-range
gains and each comparator's trip on the fine ramp, and ``benches/cmp_step.sp`` gives the fine delay
and the step delay at 15 and 2 mV. Twenty seeded runs of the 0.5 V slice give sigma of the CMP2
trip against CMP1's at the fine-ramp slope, so it holds the delay spread as well as the offsets.
It does not hold the mismatch of the locked levels of X1 and X2, which the slices read apart from
the trips.
The model, with column_ctrl's RTL, then converts x = -8 to 520 in steps of 1/16 LSB, three times:
with CMP2's offset at minus three sigma, zero and plus three sigma. DNL is taken from the widths of
codes 1 to 510 and INL from the transitions into codes 1 to 511, both on the scale of the same
two-point correction that the code error uses. The figures are the worst of the three sweeps.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot
   * - sigma of the trip difference, mV
     - 0.096
     - 0.152
   * - largest DNL, LSB
     - 0.38
     - 0.63
   * - most negative DNL, LSB (code 510)
     - -0.75
     - -0.62
   * - INL, LSB
     - -0.76 to 0.39
     - -0.88 to 0.39
   * - corrected edges of codes 1 and 511 from x = 1 and 511, LSB (row ``model_range``)
     - 1.02
     - 1.01

From the model bench of the CI run named in the README. The largest DNL, 0.63 LSB at ff_hot, is the
code below a coarse boundary at minus three sigma of the trip difference. The top codes are the top
step's own limit: a CMP1 decision at 1 to 2 mV there must come within about two clocks while the
fine ramp takes the overdrive down, and no later lock covers a slow one. With the comparator's
clamp (design failure note "Comparator with a clamp and an auto-zeroed third stage") code 510 is
0.25 LSB wide at ss_cold and 0.375 LSB at ff_hot, where the earlier comparator left it empty; it is
the most negative DNL and the INL minimum at both corners.

Top of the range
----------------

At step 16 there is no later step, so LOCK is forced while CMP1 may still be deciding on 1 to
2 mV. With the first rampnet the bottom-plate transfer at the lock pulled X1 and X2 about 35 mV
down for about 2 ns, CMP1 lost what it had integrated and was never seen above the input, and the
conversion read 511. The model has no lock transient and lost only code 510 at tt.

``make top`` converts x = 506 to 511.75 in quarter-LSB steps on the extracted core, each input in
its own power-gated conversion, at tt, ss_cold and ff_hot. The inputs run in three groups of eight,
each with the convert bench's four dark and four full-scale points, because one run of 32
conversions did not finish within signoff's 30-minute run limit. Codes are corrected with the
group's own points, and widths are counted on the whole grid, so code 506 is seen only from
x = 506 up. The model then converts the same inputs with parameters from its block runs at the
corner.

.. list-table:: Widths of codes 506 to 511 in LSB, transistors / model, first rampnet and first model
   :header-rows: 1

   * - Code
     - tt
     - ss_cold
     - ff_hot
   * - 506
     - 0.25 / 0.25
     - 0.25 / 0
     - 0 / 0.25
   * - 507
     - 0.75 / 1.00
     - 0.75 / 0.75
     - 0.75 / 1.00
   * - 508
     - 0.50 / 1.00
     - 0.25 / 1.00
     - 0.25 / 1.00
   * - 509
     - 0 / 1.00
     - 0.25 / 1.00
     - 0.25 / 0.75
   * - 510
     - 0 / 0
     - 0 / 0.50
     - 0 / 0
   * - 511
     - 4.50 / 2.75
     - 4.50 / 2.75
     - 4.75 / 3.00

The transistors read 511 from x = 507.5 at tt and ss_cold and from x = 507.25 at ff_hot, where the
model reads 511 from x = 509.25, 509.25 and 509.0. Figures from ``make top`` on commit 5ff29d6,
run on 2026-12-23 (70 minutes on an otherwise idle machine).

The lock was then changed in two steps (case E1 in the design review): the cross-coupled
non-overlap gates with S5 and S6 drawn like S3 and S4, and then 1 pF of MIM on each bottom plate.
``make top`` after each step gives these widths on the transistors:

.. list-table:: Widths of codes 506 to 511 in LSB on the transistors, cross-coupled gates alone
   :header-rows: 1

   * - Code
     - tt
     - ss_cold
     - ff_hot
   * - 506 to 511
     - 0.25, 0.75, 0.75, 0.25, 0, 4.00
     - 0.25, 0.75, 0.50, 0.25, 0, 4.25
     - 0.25, 0.75, 0.50, 0.25, 0, 4.25

From ``signoff sim crossings/top.toml top`` at one corner at a time on 2026-12-23; the tt run used
the column decks' earlier 0.1 ns step bound, the other two the present 0.5 ns (design failure notes,
convert bench past signoff's 30-minute limit).

.. list-table:: Widths of codes 506 to 511 in LSB, transistors / model, present rampnet
   :header-rows: 1

   * - Code
     - tt
     - ss_cold
     - ff_hot
   * - 506
     - 0.25 / 0.25
     - 0.25 / 0
     - 0.25 / 0.50
   * - 507
     - 1.00 / 0.75
     - 0.75 / 0.75
     - 0.75 / 1.00
   * - 508
     - 0.50 / 1.00
     - 0.75 / 1.00
     - 0.50 / 0.75
   * - 509
     - 0.50 / 0
     - 0.50 / 0.25
     - 0.25 / 0
   * - 510
     - 0 / 0
     - 0.25 / 0
     - 0 / 0
   * - 511
     - 3.75 / 4.00
     - 3.50 / 4.00
     - 4.25 / 3.75

The transistors read 511 from x = 508.25 at tt, 508.5 at ss_cold and 507.75 at ff_hot, against
507.5, 507.5 and 507.25 with the first rampnet; the model, with the comparator and lock transient
of the design failure note "Model too kind at the top of the range", reads 511 from 508.0, 508.0 and
508.25. At the three inputs of the agreement bench's top row (x = 508.25, 509.25 and 510.25) the two
differ by 1 LSB at most at every corner; over the whole grid by up to 2 LSB at tt and ss_cold and
3 LSB at ff_hot, where the transistors lose x = 507.75 and 508.0 to 511 and the model does not.
Figures from ``make top`` on the working tree of 2026-12-23 after commit 76446a8, with rampnet as
committed next (43 min 38 s of wall time on an otherwise idle machine).

At ss_cold, where X1's dip took most (34 mV ns), the bottom-plate capacitors brought code 510 back
to 0.25 LSB; at tt and ff_hot the comparator's speed is what is left. The model, with each corner's
parameters and only step_charge K changed (the small-overdrive term of the step delay
step_delay_ns + K / overdrive), gives code 510 a width of 0.2 LSB, which ``dnl_min`` (-0.8 LSB)
needs, at K of about 15 ns mV at tt, 12 at ss_cold and 30 at ff_hot, and 0.5 LSB, which the stretch
needs, at about 9, 6 and 20 ns mV, each with the step delay's dead time of 7.5, 8.3 and 7.4 ns that
the comparator had then. That comparator had 53, 39 and 80 ns mV; the present one has 13.6, 12.6
and 16.3 ns mV with dead times of 6.7, 7.2 and 6.7 ns (its 2 mV delays of 13.5, 13.5 and 14.9 ns,
CI run named in the README). Those sweeps convert x = 504 to 512 in steps of 1/16 LSB in the model with the
parameters of ``make top``'s model runs.

With the present comparator and its clamp, ``make top`` gives these widths:

.. list-table:: Widths of codes 506 to 511 in LSB, transistors / model, present comparator
   :header-rows: 1

   * - Code
     - tt
     - ss_cold
     - ff_hot
   * - 506
     - 0.75 / 0.75
     - 0.25 / 0
     - 1.00 / 1.00
   * - 507
     - 1.00 / 1.00
     - 1.00 / 1.00
     - 0.75 / 1.00
   * - 508
     - 0.75 / 0.75
     - 0.75 / 1.00
     - 1.00 / 0.75
   * - 509
     - 1.00 / 1.00
     - 0.75 / 1.00
     - 1.00 / 1.00
   * - 510
     - 0.75 / 0.50
     - 0.75 / 0.25
     - 0.75 / 0.50
   * - 511
     - 1.75 / 2.00
     - 2.50 / 2.75
     - 1.50 / 1.50

Every code up to 511 now converts on the transistors at every corner. They read 511 from x = 510.25
at tt, 509.5 at ss_cold and 510.5 at ff_hot, and the model from 510.0, 509.25 and 510.5. Over the
whole grid the two differ by 1 LSB at most at every corner. The model's code 510 is a quarter LSB
narrower than the transistors' at tt and ss_cold, so the model's ``dnl_min`` errs on the safe side.
Figures from ``make top`` on commit 06903dd, run on 2026-12-24 (18 min 25 s of wall time, beside
another run of the offset bench).

At the bottom of the range, a copy of the convert bench with its inputs changed to x = 0.5, 1.0,
1.5 and 2.0 (extracted core, tt, commit b4d5324, 2026-12-24, outside any make target) read codes 0,
0, 1 and 1, and the same copy at x = 508.5, 509.25, 510.0 and 510.75 read 509, 509, 510 and 511.

The code-density record
-----------------------

We check the ramp sweep with a sine-wave histogram in the manner of IEEE 1241. Each of the model
bench's three parameter files at a corner converts 65,536 samples of a sine centred on x = 256 with
an amplitude of 264 LSB, 8 LSB beyond both ends of the range as in the ramp sweep. The record holds
4,093 cycles, which is prime, so the sampling is coherent and every phase is visited once. The model
samples its input at the hold, so each sample is given as the DC input of one conversion.

The transition into code k is placed at x = C - A cos(pi H/N), where H is the number of samples
below code k and N the record length, which takes the sine's arcsine density out. The codes at the
dark and full-scale points are read from these transitions, and the ramp's two-point correction then
scales DNL (codes 1 to 510) and INL (transitions into codes 1 to 511). An error in the sine's
amplitude or centre is linear in x, so the correction removes it. At mid-scale the record holds about
79 samples a code, which resolves a width to about 0.02 LSB, against the ramp's 1/16 LSB.

.. list-table::
   :header-rows: 1

   * - Figure, worst of three sweeps, LSB
     - ramp, ss_cold
     - sine, ss_cold
     - ramp, ff_hot
     - sine, ff_hot
   * - largest DNL
     - 0.565
     - 0.550
     - 0.565
     - 0.544
   * - most negative DNL (code 510)
     - -0.499
     - -0.556
     - -1.000
     - -1.000
   * - INL
     - -0.574 to 0.554
     - -0.603 to 0.530
     - -1.261 to 0.552
     - -1.284 to 0.540

From ``make histogram`` on 2026-12-23, on commit 5ff29d6 with the model whose memory is flat (the
first rampnet and the model's first comparator). The two methods agree within 0.06 LSB on every figure. Code 510 is 0.44 LSB wide at
ss_cold, a little narrower than the ramp's whole steps show, and empty at ff_hot in both. Each
record peaked at 11.7 MB in vvp, against about 21 GB that the model needed before.

Comparator wiring
-----------------

The comparator was redrawn in two rows facing one channel when it gained its clamp and its
auto-zeroed third stage. Extracted wiring capacitance (sum of the extracted capacitors on each net,
``signoff extract signoff/cmp.toml cmp``, 2026-12-24), the one-row drawing of the earlier circuit
beside it:

.. list-table::
   :header-rows: 1

   * - Net
     - One row (fF)
     - Two rows (fF)
   * - n2
     - 6.1
     - 6.8
   * - o1
     - 12.9
     - 9.9
   * - n3
     - 9.2
     - 4.5

n2 now carries the bottom plate of the third stage's capacitor. Without any extracted capacitance
the cell's 2 mV delay at tt is 6.5 ns against 13.7 ns with it, spread over o1, a3, n3, n2 and d1
(1.5 to 2.8 ns each when its capacitors are removed).
