rajramp-column datasheet
========================

rajramp-column is one column of a 9-bit, 640 ns two-step single-slope ADC for a high-frame-rate
SKY130 image sensor. The column samples the pixel line, finds its 37.5 mV coarse interval on a
shared 16-step staircase in 32 clocks, and resolves 32 LSB inside that interval on a shared fine
ramp in another 32 clocks. Between row reads the analog part is powered down, and a conversion
can be held 100 ns after it wakes.

The analog blocks are transistor-level SPICE on nfet_01v8, pfet_01v8 and cap_mim_m3_1: the
sample-and-hold (sh), the ramp-switching network (rampnet), two comparators (CMP1 and CMP2, one
cmp cell each) and the bias. The control logic, column_ctrl, is SystemVerilog for
sky130_fd_sc_hd. rampnet and both comparators are drawn, and sh and bias are schematics.

Conversion
----------

We write x = (VIN - 0.2 V) / LSB with LSB = 0.6 V / 512 = 1.171875 mV, so the ideal code is
floor(x).

While the column samples, the top plates X1 and X2 of C1 and C2 (4 pF each) sit on the staircase's
rest level through S1 and S2, and their bottom plates sit on VREF and VREFH. Each comparator has a
100 fF sampling capacitor Cs between the column and its input G, which S_p pins to VREF while the
first stage stores its offset. At the hold the auto-zero opens, and then S_h moves the input plates
of the two Cs from the column onto X1 and X2. From then on each comparator sees X - VIN around VREF
and never the input level itself.

Each comparator is a PMOS-input first stage with a triode load, whose offset is stored on Cc, an
auto-zeroed second stage, a third stage auto-zeroed on its own capacitor Cc3, and a ratioed fourth
stage and an inverter that drive OUT. A clamp on the second stage's output keeps it about 200 mV from
its trip point on the large overdrive of the step before a decision, so a decision on 2 mV takes
about 14 ns where it took 28 to 48 ns without it. The clamp's loss of gain is why the third stage is
auto-zeroed too.

The staircase rises by one step every two clocks, and a lock flop samples CMP1 in each step. The
first step k at which X1 is above VIN gives the coarse count A = k. The lock opens S1 and S2 and
moves both bottom plates onto RAMPF, which then falls by one step in 32 clocks and carries X1 and X2
down with it. Each comparator is sampled once per fine clock, and B1 and B2 count the fine samples
taken before CMP1 and CMP2 fall below VIN. A fall counts only after the comparator has been seen
above VIN. The code is

- D = 32A - B1 when CMP1 falls within the 32 fine samples,
- D = 32A - 16 - B2 otherwise,

clamped to 0..511.

C2's bottom plate moves from VREFH to RAMPF at the lock, so X2 ends up half a step (16 LSB) below
X1, and CMP2's count needs the 16-count correction. This half-step copy covers a lock that came one
step late because CMP1 had too little overdrive, which leaves VIN below X1's fine window but inside
X2's. It also covers a fine decision near the bottom of X1's window that comparator delay pushes past
the last sample, which lands in the middle of X2's window.

Fine sample n is taken n + 1 clocks after RAMPF starts, which cancels about 10 ns of comparator
delay. The rest of the delay and the offset that both comparators share shift every code alike, and
the two-point dark and full-scale correction removes them. There is no analog trim. What differs
between CMP1 and CMP2 lands in the DNL where the code passes from one to the other, as the note
"Linearity at a coarse boundary" works out.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 22 54

   * - Port
     - Direction
     - Level
     - Connected inside the column
   * - VIN
     - analog in
     - 0.2 to 0.8 V
     - S_in of both sampling capacitors in sh (100 fF each)
   * - RAMPC
     - analog in
     - 0.2 to 0.8 V, 16 steps of 37.5 mV
     - S1 and S2 in rampnet, onto X1 and X2 until the lock
   * - RAMPF
     - analog in
     - VREF down to VREF - 37.5 mV
     - S5 and S6 in rampnet, onto the bottom plates of C1 and C2 after the lock. Each plate carries
       its 1 pF capacitor to VSS, so a locked column loads RAMPF with about 2.4 pF, and at its lock
       it draws about 20 fC as C2's plate moves from VREFH to RAMPF
   * - VREF
     - analog in
     - 0.5 V
     - S3 (bottom plate of C1 and its 1 pF to VSS until the lock), S_p of both sampling
       capacitors, the reference input of both comparators
   * - VREFH
     - analog in
     - 0.51875 V
     - S4 (bottom plate of C2 and its 1 pF to VSS until the lock)
   * - IBIAS
     - analog in
     - 5 uA into the pin
     - NMOS input diode of bias, which keeps conducting in PD
   * - CLK
     - digital in
     - 100 MHz
     - sky130_fd_sc_hd__buf_2 into column_ctrl, which uses both edges
   * - PD
     - digital in
     - high powers down
     - sky130_fd_sc_hd__buf_2 into column_ctrl, asynchronous
   * - RST_N
     - digital in
     - low resets
     - sky130_fd_sc_hd__buf_2 into column_ctrl, asynchronous
   * - PH7..PH0
     - digital in
     - 0 to VDDD
     - eight phases of CLK, PHk k x 1.25 ns behind CLK, each through sky130_fd_sc_hd__buf_2 into the
       capture flops of column_ctrl (12-bit mode)
   * - MODE12
     - digital in
     - high selects 12 bits
     - sky130_fd_sc_hd__buf_2 into column_ctrl, taken at the start of each conversion
   * - FRAC2..FRAC0
     - digital out
     - 0 to VDDD
     - driven by sky130_fd_sc_hd__buf_2, the lower bits of the 12-bit code, 0 in 9-bit mode, held
       with CODE
   * - CODE8..CODE0
     - digital out
     - 0 to VDDD
     - driven by sky130_fd_sc_hd__buf_2 from column_ctrl, held while VALID is high
   * - VALID
     - digital out
     - 0 to VDDD
     - driven by sky130_fd_sc_hd__buf_2, high from the end of a conversion to the next hold
   * - VDDA
     - supply
     - 1.71 to 1.89 V
     - bias, sh, rampnet and both comparators
   * - VDDD
     - supply
     - 1.71 to 1.89 V
     - column_ctrl and the kit buffers at its boundary
   * - VSS
     - ground
     - 0 V
     - every block

The comparator outputs reach column_ctrl through sky130_fd_sc_hd__buf_1, and every switch control
leaves it through a sky130_fd_sc_hd__buf_2.

Timing
------

Times are in clocks of 100 MHz (10 ns) from the hold H, which is a falling clock edge. They follow
column_ctrl. The staircase and fine ramp are the bench's and are aligned to the hold.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Clock
     - Event
   * - H - 10
     - PD released, on a falling edge
   * - H - 9.5
     - pd_a falls and the analog part leaves power-down, with FAST high for three more clocks
   * - H - 9
     - LOCK falls and S1, S2 close, so X1 and X2 return to the staircase's rest level
   * - H - 3
     - S_p opens
   * - H
     - the auto-zero opens (the sampling instant), VALID falls
   * - H + 0.5
     - S_in opens, then S_h moves the input plates onto X1 and X2
   * - H + 2k - 1.5
     - staircase step k, for k = 1 to 16
   * - H + 2k
     - lock flop samples CMP1 in step k, forced at step 16 (H + 32)
   * - H + 32.5
     - RAMPF starts to fall, for 32 clocks
   * - H + 33.5 + n
     - fine sample n of CMP1 and CMP2, for n = 0 to 31
   * - H + 65
     - sampling state restored (auto-zero, S_p and S_in closed, LOCK low)
   * - H + 66
     - CODE loaded, VALID rises
   * - H + 95
     - next hold in continuous mode

These rules set when a hold is taken:

- A hold needs PD low for 10 clocks and the input plates on the column for 30 clocks. Both are
  tested as levels, so the column converts continuously while PD stays low, with a cycle of 95
  clocks. With PD low, the first hold comes 30 clocks after RST_N is released.
- The 30 clocks let the column's 20 kohm recharge the plates after a full-scale change, and they
  apply in power-gated use too.
- LOCK is high through PD and reset, which keeps S1 and S2 open and their bootstrap capacitors
  charged however long the column sleeps.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Range
   * - VDDA, VDDD
     - 1.71 to 1.89 V, both at the same level
   * - Temperature
     - -20 to 85 C
   * - VIN
     - 0.2 to 0.8 V
   * - IBIAS
     - 5 uA
   * - VREF, VREFH
     - 0.5 V, 0.51875 V
   * - CLK
     - 100 MHz

The corners are tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.71 V, -20 C, resistors and capacitors at their
high corner) and ff_hot (ff, 1.89 V, 85 C, resistors and capacitors low). The crossings between them
were run once outside CI, as the note "Corner crossings and mismatch" records.

Every figure assumes the testbench's sources and loads:

- VIN from the source-follower model through 20 kohm, with 2 pF to VSS.
- RAMPC, RAMPF, VREF and VREFH through 200 ohm, the ramps with 1 ns edges.
- IBIAS as 5 uA with 10 Mohm in parallel, fed from its own supply so that VDDA's current excludes
  it.
- CLK, PD and RST_N through 200 ohm with 200 ps edges.
- CODE8..CODE0, FRAC2..FRAC0 and VALID each loaded by a sky130_fd_sc_hd__inv_1.
- MODE12 through 200 ohm, low in the 9-bit benches and high in the 12-bit ones. PH7..PH0 feed only
  the logic, and the column benches drive them as digital sources into the co-simulated logic, held
  low in 9-bit mode (see 12-bit mode).

Results
-------

The figures come from ``signoff run signoff/rajramp_column.toml`` in the clean-clone CI run of
2026-12-24 on commit 96c6cd0, and the bench that made each is named in parentheses. Two project
rows are unmet and listed in ``signoff/pending``: the lock excursion of X1 and X2. The list also
holds the offset margin at ff_hot over 40 seeds and the model's lock change (see 12-bit mode). In every column
bench column_ctrl runs as its RTL in ngspice's d_cosim with Icarus, behind the kit buffers.
Extracted core means rampnet and both comparators extracted from their layouts (capacitance only), with sh, bias and the
wires between blocks as schematics with estimated loads. signoff's own table marks every row of this
configuration "schematic", while the cells file of each run holds rampnet and cmp as extracted by
Magic, and the Netlist column follows those files. A blank cell is a corner at which the row is not
run. Limits marked "project" belong to the project's own rows, which hold the budgets that the
others rest on.

The model rows come from the real-number model (model/column_model.sv) with column_ctrl's RTL in
Icarus, its parameters taken from block runs on the extracted core at the same corner. It converts
x = -8 to 520 in steps of 1/16 LSB three times, with the CMP1-CMP2 offset difference at minus
three sigma, zero and plus three sigma, sigma from 20 seeded block runs at that corner. This sigma
is the comparators' trip difference alone, so the figures are no three-sigma bound for a column
(note "Linearity at a coarse boundary", Other terms). DNL is taken from the widths of codes 1 to
510 and INL from the transitions into codes 1 to 511, both on the
scale of the same two-point correction that the code error uses, and each figure is the worst of
the three sweeps. The specification judges DNL and INL at ss_cold and ff_hot; the tt column is
printed for the stretch rows. The most negative DNL is code 510 at every corner, 0.25 LSB wide at
ss_cold, at the top of the range (see Special cases).

.. csv-table::
   :header: "Figure", "Limit", "tt", "ss_cold", "ff_hot", "Netlist"
   :widths: 34, 18, 9, 9, 9, 21

   "Raw code error of five back-to-back conversions, LSB (function)", "at most 8", "0", "1", "1", "extracted core"
   "Code error at the 8 DC inputs after two-point correction, LSB (convert)", "at most 1.5", "0.52", "0.43", "0.48", "extracted core"
   "Code valid after the hold, clocks (convert)", "at most 68", "66.0", "66.0", "66.0", "extracted core"
   "Code shift of a hold 100 ns after PD release, LSB (wake)", "at most 1", "0", "0", "1", "extracted core"
   "Analog power-down current, bias input excluded, uA (supply)", "at most 2", "", "", "0.84", "extracted core"
   "Analog active power, uW (supply)", "at most 200", "107.3", "", "", "extracted core"
   "CMP1-CMP2 offset difference, sigma of 20 seeds, mV (offset)", "at most 0.6 at tt, at most 0.18 at every corner (project)", "0.095", "0.115", "0.161", "extracted core"
   "Auto-zero loop phase margin, worse of two loops, deg (stability)", "at least 60", "103.7", "104.1", "100.9", "extracted cmp"
   "Bias within 2% after PD release, ns (bias_wake)", "at most 60", "30.0", "30.0", "30.0", "bias schematic, extracted cmp"
   "Comparator input-referred noise, .noise estimate, uV (noise)", "at most 400 (stretch)", "254", "212", "321", "extracted cmp"
   "S1 off before a staircase edge, ns (function)", "at least 3 (project)", "4.81", "4.76", "4.86", "extracted core"
   "Shift of X1 when S1 opens, mV (rampnet_lock)", "at least -0.59 (project)", "-0.37", "-0.43", "-0.35", "extracted rampnet"
   "Excursion of X1 at the lock, mV (rampnet_lock)", "at most 3 (project)", "4.3 (unmet)", "3.4 (unmet)", "5.3 (unmet)", "extracted rampnet"
   "Excursion of X2 at the lock, mV (rampnet_lock)", "at most 3 (project)", "3.5 (unmet)", "3.1 (unmet)", "4.0 (unmet)", "extracted rampnet"
   "Break-before-make gap in rampnet, ns (rampnet_lock)", "at least 0.2 (project)", "0.44", "0.67", "0.31", "extracted rampnet"
   "Input plate error 30 clocks after a full-scale return, LSB (sh_track)", "at most 0.1 (project)", "0.059", "0.083", "0.047", "extracted core"
   "Comparator delay after a 15 mV step, ns (cmp_step)", "at most 13 (project)", "7.6", "8.1", "7.8", "extracted cmp"
   "Comparator delay after a 2 mV step that follows -30 mV, ns (cmp_step)", "at most 16 (project)", "13.5", "13.5", "14.9", "extracted cmp"
   "Comparator delay on the fine ramp, ns (cmp_step)", "5 to 20 (project)", "16.5", "18.4", "16.3", "extracted cmp"
   "Systematic DNL step below a coarse boundary, LSB (fine_gain)", "at most 0.33 (project)", "0.24", "0.22", "0.26", "extracted core"
   "Largest DNL, worst of three offset cases, LSB (model)", "at most 0.8 (0.5 stretch)", "0.50", "0.38", "0.63", "model, extracted core"
   "Most negative DNL, LSB (model)", "at least -0.8 (-0.5 stretch)", "-0.50", "-0.75", "-0.62", "model, extracted core"
   "Most negative INL, LSB (model)", "at least -1.5", "", "-0.76", "-0.88", "model, extracted core"
   "Largest INL, LSB (model)", "at most 1.5", "", "0.39", "0.39", "model, extracted core"
   "Corrected edges of codes 1 and 511 from x = 1 and 511, LSB (model)", "at most 1.5 (project)", "", "1.02", "1.01", "model, extracted core"
   "Peak memory of the model's largest sweep, MB (model)", "at most 500 (project)", "", "11.5", "11.5", "model"
   "Model codes against transistor codes at the 8 DC inputs, LSB (agreement)", "at most 1", "1", "1", "1", "model and extracted core"
   "Model codes against transistor codes at x = 508.25, 509.25 and 510.25, LSB (agreement)", "at most 1 (project)", "0", "1", "0", "model and extracted core"
   "Failed checks of the logic bench around the model (logic)", "0", "0", "", "", "model, RTL in Icarus"
   "Outputs unknown after reset in Icarus (logic)", "0", "0", "", "", "RTL"
   "Routing and DRC violations of column_ctrl (flow)", "0", "0", "", "", "routed column_ctrl"
   "Worst setup slack at the slow and fast corners with 5% derate, ns (flow)", "at least 0", "0.338", "", "", "routed column_ctrl"
   "Worst hold slack at the slow and fast corners with 5% derate, ns (flow)", "at least 0", "0.170", "", "", "routed column_ctrl"

The logic and flow rows run once, in the tt column. Icarus has no process corner, and the flow
takes the slow and fast Liberty itself.

.. image:: conversion.png
   :alt: One conversion at x = 289.3 at tt

One conversion at x = 289.3 on the column with its extracted core at tt, from
``signoff sim crossings/waveform.toml waveform --corner tt --out build/waveform`` of 2026-12-24. It
gave code 289 with VALID 66.0 clocks after the hold. CMP1 trips in step 10, and LOCK rises at
H + 20. CMP2 falls at fine sample 15 and CMP1 just before sample 31, so CMP1 gives the code, and
CMP2's count, corrected by 16, gives the same code. The short pulse on both comparator outputs
half a clock after the hold appears as S_in opens and S_h moves the input plates onto X. The lock
flop first samples CMP1 at H + 2, and the fine samples are read only in the fine phase. ``make
plots`` draws the picture from that run.

.. image:: transfer.png
   :alt: Transfer curve, DNL and INL of the model at ss_cold and ff_hot

The model's transfer curve at nominal offsets, and its DNL and INL against code, at ss_cold and
ff_hot, from the model bench of the sign-off run named above (``make plots``).

Power-down and wake
-------------------

PD high raises pd_a at once, which powers the analog part down:

- The bias cuts its branch currents in series and leaves its filter capacitors on their lines, where
  they keep their voltage. A refresh leg holds the PMOS line, and IBIAS keeps flowing in the input
  diode.
- Both comparators cut their stage currents in series and hold their outputs at VSS. The auto-zero
  switches stay closed, and the second and third stages' outputs are held on VBN, their inputs with
  them.
- S_in and S_p stay closed, so the input plates follow the column with no bias current and a wake
  moves no charge on the column.
- LOCK stays high, and CODE and VALID keep their values.

PD is released on a falling clock edge. pd_a falls at the next rising edge, and FAST shorts the bias
line isolators for three more clocks, so the lines settle in time. LOCK falls half a clock after
pd_a. The first hold comes 10 clocks (100 ns) after the release. The results give its code against
the settled code (wake), the bias settling time (bias_wake) and the power-down current (supply).

Special cases
-------------

- An input above 0.8 V gives 511. The lock is forced at step 16, and CMP1 is never seen above VIN.
- Just below 0.8 V, CMP1 must decide at 1 to 2 mV within about two clocks of the last staircase
  step, and no later lock covers a slow decision, while the fine ramp takes the overdrive down. In
  the model bench code 510 is 0.5, 0.25 and 0.375 LSB wide at tt, ss_cold and ff_hot. ``make top``
  (commit 06903dd, 2026-12-24) gives it 0.75 LSB on the transistors at every corner, which then
  read 511 from x = 510.25 at tt, 509.5 at ss_cold and 510.5 at ff_hot.
- An input below 0.2 V gives 0, because neither comparator falls.
- PD or RST_N during a conversion aborts it at once and returns column_ctrl to the sampling state.
  VALID, which fell at the hold, stays low. PD leaves CODE as it was, and RST_N clears it. The next
  hold comes once PD has been low for 10 clocks and the plates have tracked the column for 30 clocks.
- PD after a completed conversion keeps CODE and VALID until the next hold or RST_N, so a readout
  can collect the code while the column sleeps.
- PD raised after S_p opens but before the hold takes no sample, and the previous code stays valid.
- A PD pulse during the wake restarts the 10-clock count.

The self-checking Icarus testbench of column_ctrl holds each of these (cases range, pd_h5, pd_h40,
rst_conv, gated, pd_decision and pd_glitch of ``python3 -m pytest tests/test_ctrl.py``, which passed
on 2026-12-23 with its one listed miss). They have not been run on the transistors.

12-bit mode
-----------

With MODE12 high the column also measures where, inside a fine clock, the deciding comparator fell,
and the code grows to 12 bits. Eight phases of CLK, PH0 to PH7, come from outside the column like
the ramps, PHk k x 1.25 ns behind CLK with 50% duty. The fall of each comparator, after the same kit
buffer that feeds its fine flop, clocks eight capture flops on the phases. T is the number of whole
eighths of a clock from the fall to the first fine sample that sees it low, and

   D12 = 8 D + T,   CODE12 = {CODE[8:0], FRAC[2:0]}.

The deciding comparator is the one whose count gives D: CMP1 when it falls within the fine samples,
otherwise CMP2. FRAC is 0 when the code clamps to 0 and 7 when it clamps to 511. MODE12 is taken at
the start of each conversion, and with it low FRAC is 0 and CODE is the 9-bit code.

Four phases are high at any instant, so the captured word is a rotating code. The encoder takes the
phase PHm that is high while PHm+1 is low (indices modulo 8), the newest to rise before the fall,
and T = 7 - m. At a phase edge two capture flops can be metastable together, which moves T by 1 at
most.

The fine flops sample on CLK after its buffer, and the capture flops see the phases at their pins,
so the two time bases can be a few hundred ps apart. A second flop on each comparator therefore
samples on the falling CLK edge. A fall in mid-clock (m from 2 to 5) takes its count from the
rising-edge flop, any other from the falling-edge flop, plus one when m is 0 or 1. Each flop then
decides only falls at least 2.5 ns from its own edge, which tolerates about 2 ns of skew between
PH0 and CLK. The phase word of the counted fall is copied into the CLK domain on the falling edge
that counts it, at least 5 ns after the fall.

.. list-table::
   :header-rows: 1

   * - Signal
     - Timing
   * - PHk
     - CLK delayed by k x 1.25 ns, 50% duty; the benches drive 200 ohm with 200 ps edges
   * - skew among the eight buffered phases
     - budget 0.1 LSB12 (125 ps), 26 to 53 ps over the 16 edges (phases)
   * - PH0 against CLK
     - within 2 ns either way (logic bench at -1, 0 and +1 ns)
   * - MODE12
     - set up before the falling CLK edge that starts a conversion, 3 clocks before the hold
   * - FRAC
     - with CODE, at the end of the conversion

The logic bench converts in both modes around the model. In 12-bit mode it sweeps the deciding
fall across a fine sample edge in 10 ps steps, for CMP1 and for CMP2, with PH0 1 ns ahead of CLK,
in phase and 1 ns behind, and checks every code against its own decode of the fall time against
PH0's edges, and neighbouring steps to within 1 LSB12. It also changes MODE12 between conversions,
raises PD and RST_N inside a 12-bit conversion, and checks that every phase word is read at least
5 ns after its fall. In the flow the capture flops are a clock domain of their own, clocked by the
comparator outputs, and their paths into the CLK domain are timed against 5 ns.

An LSB12 is 146 uV, or 1.25 ns on the fine ramp. The transistor benches drive the phases as
digital sources into the co-simulated logic, because eight analog sources made a conversion about
five times slower (385 s against 76 s for a three-conversion run at tt). The column's phase buffers
are shown in the bench ``phases`` of their own, with the eight phases through 200 ohm and 200 ps
edges into sky130_fd_sc_hd__buf_2.

Where the lock moves from A to A + 1, the code passes from CMP1 after lock A to CMP2 after lock
A + 1. Since the fine ramp reaches X with a gain g a little below 1, the 12-bit code falls back there
by 8 times the boundary step plus 8 times the CMP1-CMP2 offset difference. Everywhere else the
code is monotonic. The fall-back needs two corrections that are not part of this column, a
constant for the CMP2 path from conversions in which both comparators fall in the fine window, and
a measurement of the fine-range gain. Until then the fall-back sets the 12-bit DNL.

.. csv-table::
   :header: "Figure", "Limit", "tt", "ss_cold", "ff_hot", "Netlist"
   :widths: 34, 18, 9, 9, 9, 21

   "Backward step of the 12-bit code, 16 inputs an eighth of an LSB apart inside segment 4, LSB12 (sweep12)", "0 (project)", "0", "", "", "extracted core"
   "Fall-back of the 12-bit code across the lock change from step 5 to 6, LSB12 (sweep12)", "printed", "1", "", "", "extracted core"
   "Model 12-bit codes against transistor 12-bit codes at the 8 DC inputs, LSB12 (agreement12)", "at most 8 (project)", "2", "2", "1", "model and extracted core"
   "Fall-back of the 12-bit code at zero offset difference, LSB12 (model)", "at most 2.64 (project)", "", "1", "2", "model, extracted core"
   "Fall-back at minus and plus three sigma of the offset difference, LSB12 (model)", "printed", "", "3, 2", "5, 3", "model, extracted core"
   "DNL12 at zero offset difference, LSB12 (model)", "printed", "", "1.13, -1.00", "1.75, -1.00", "model, extracted core"
   "DNL12, worst of three offset cases, LSB12 (model)", "within 0.8 (stretch)", "", "3.13, -1.00 (unmet)", "4.88, -1.00 (unmet)", "model, extracted core"
   "INL12, worst of three offset cases, LSB12 (model)", "printed", "", "2.45, -6.78", "3.57, -6.51", "model, extracted core"
   "Skew of the 16 buffered phase edges against their ideal times, ps (phases)", "at most 125 (project)", "35.5", "53.4", "26.4", "kit buffers"
   "Comparator noise referred to X as time on the fine ramp, ns rms (noise, .noise estimate)", "printed", "2.33", "1.91", "2.99", "extracted cmp"
   "The same noise in LSB12 rms (noise, .noise estimate)", "printed", "1.86", "1.53", "2.39", "extracted cmp"
   "Effective number of bits that the noise leaves in 12-bit mode (noise, .noise estimate)", "printed", "9.29", "9.57", "8.94", "extracted cmp"

.. image:: transfer12.png
   :alt: 12-bit code of the model across a lock change, DNL12 and INL12 at ss_cold and ff_hot

The picture shows the model's 12-bit code across the lock change from step 5 to 6 (the fall-back
of 1 LSB12 at ss_cold and 2 LSB12 at ff_hot), and DNL12 and INL12 against the code, at nominal
offsets. INL12 falls by about 1.5 LSB12 across each segment, the fine-range gain, and jumps back
at each lock change. ``make plots`` draws it from the model bench of the sign-off run named above.

The model figures come from the model bench's 12-bit sweeps, x = -1 to 513 in steps of 1/64 LSB at
minus, zero and plus three sigma of the offset difference, with the 9-bit sweeps' parameter files
and two-point correction. DNL12 is taken over codes 8 to 4087 and INL12 over the transitions into
codes 8 to 4088. A code's transition is where the sweep first reaches it, so a backward step widens
the code below it. The most negative DNL12 and INL12 come from the top of the range, where code 510
is thin in the model and its upper 12-bit codes are never given.

Both ends of the range convert on the transistors in 12-bit mode. A copy of the agreement12 bench
with its inputs changed (extracted core, tt, commit 89e73c4, 2026-12-24, outside any make target)
gave 12-bit codes 0, 1, 8 and 13 at x = 0.25, 0.75, 1.5 and 2.25, and 4076, 4081, 4086 and 4095
at x = 509.0, 509.5, 510.0 and 510.5. The model gave 0, 3, 9, 15, 4076, 4080, 4095 and 4095. It
already reads 4095 at x = 510.0, because its code 510 is narrower than the transistors' (see
Special cases).

The noise is an estimate from .noise, since ngspice's devices make no noise in a transient: the
comparator's noise referred to X, as time on the fine ramp (slope 0.117 mV/ns), as LSB12 rms and
as the effective number of bits that it leaves against a 12-bit quantizer. It is temporal and adds
to the DNL12 above, which is systematic. The lock change on the transistors lies about 3 LSB
below the model's (row T6 of the design review): the fall-back has the same size there, at another
input.

Layout
------

The pictures show the drawn core as ``make plots`` renders it from the layouts of ``make layout``.
rampnet holds C1 and C2 as one common-centroid array of MIM units over its row of devices, with
the S1 and S2 bootstrap capacitors and, beyond them, the bottom plates' 1 pF capacitors at the ends
of the row. The comparator is drawn in two rows, NMOS below and PMOS above one wiring channel,
first stage at the left, with Cc and Cc3 below the rows; the cell is used for both CMP1 and CMP2.

.. image:: rampnet.png
   :alt: rampnet as drawn

.. image:: cmp.png
   :alt: cmp as drawn
