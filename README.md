# rajramp-column

rajramp-column is one column of a 9-bit, 640 ns two-step single-slope ADC for a
high-frame-rate SKY130 image sensor. The column samples the pixel line onto two
capacitors, finds the coarse step of a shared 16-step staircase with CMP1, and then
counts a shared fine ramp down through that step. A second comparator, CMP2, works
half a step lower, so a coarse decision made late by comparator delay or offset is
still converted correctly. The code is D = 32A - B, or 32A - 16 - B when CMP2 decides.
The analog part is power-gated between row reads.
With MODE12 high, a 3-bit time-to-digital converter on eight clock phases measures
the deciding comparator's fall in eighths of a clock and extends the code to 12 bits,
{CODE, FRAC}; with MODE12 low the column is the 9-bit column.

The analog blocks are transistor-level SPICE on nfet_01v8, pfet_01v8 and
cap_mim_m3_1. The control logic is synthesisable SystemVerilog for sky130_fd_sc_hd,
and runs in the transistor benches as RTL in ngspice's d_cosim with Icarus.

## Block diagram

```
             RAMPC  RAMPF  VREF  VREFH                    IBIAS
               |      |      |     |                        |
           +---+------+------+-----+---+               +----+----+
           |          rampnet          |               |   bias  |
           | S1..S6, C1 = C2 = 4 pF,   |
           | 1 pF on each bottom plate |               +--+---+--+
           +-----+---------------+-----+          VBP,VBN |   |
                 X1              X2                        |   |
           +-----+---------------+-----+    G1   +------+  |   |
 VIN ------+            sh             +-------->| CMP1 |<-+   |
           | S_in, S_h, S_p, Cs 100 fF |    G2   +------+      |
           |                           +-------->| CMP2 |<-----+
           +-------------+-------------+         +--+---+
                         ^                          |  C1OUT, C2OUT
                         |  TRK CNV PIN AZ LOCK PD  v
                  +------+--------------------------+------+
        CLK ----->|              column_ctrl               |----> CODE[8:0]
        PD  ----->|  lock flop, fine flops, counters,      |----> VALID
        RST_N --->|  D = 32A - B, PD and reset sequencing, |----> FRAC[2:0]
        PH[7:0] ->|  phase capture on each comparator's    |
        MODE12 -->|  fall, D12 = 8 D + T                   |
                  +----------------------------------------+
```

| Port | Direction | Description |
|---|---|---|
| VIN | in | pixel column, 0.2 to 0.8 V |
| RAMPC | in | coarse staircase, 16 steps of 37.5 mV, two clocks a step |
| RAMPF | in | fine ramp, one step in 32 clocks, from VREF down |
| VREF, VREFH | in | 0.5 V and 0.51875 V |
| IBIAS | in | 5 uA into the column |
| CLK | in | 100 MHz |
| PD | in | high powers the analog part down |
| RST_N | in | logic reset, low active |
| PH[7:0] | in | eight phases of CLK, PHk k x 1.25 ns behind CLK, for the 12-bit mode |
| MODE12 | in | high selects the 12-bit code, taken at the start of each conversion |
| CODE[8:0] | out | code, held while VALID is high |
| FRAC[2:0] | out | lower three bits of the 12-bit code {CODE, FRAC}, 0 in 9-bit mode, held with CODE |
| VALID | out | high from the end of a conversion to the next hold |
| VDDA, VDDD, VSS | supply | 1.71 to 1.89 V |

## Results

Figures come from `signoff run signoff/rajramp_column.toml` in the clean-clone CI run of
2026-12-24 on commit 96c6cd0, at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -20 C) and
ff_hot (ff, 1.89 V, 85 C). The core, rampnet and both comparators, is drawn, and its extracted
netlist (capacitance only) is simulated in every bench that uses it. sh and bias are schematics with
estimated wire loads, and so are the wires between blocks. The worst corner is given. The datasheet
(doc/datasheet.rst) gives every corner.

| Row | Limit | Result | Worst corner | Netlist |
|---|---|---|---|---|
| Raw code error, back-to-back conversions (function) | at most 8 LSB | 1 LSB | all | extracted core |
| Code error at the 8 DC inputs after two-point correction (convert) | at most 1.5 LSB | 0.52 LSB | tt | extracted core |
| Code valid after hold (convert) | at most 68 clocks | 66.0 clocks | all | extracted core |
| Code shift of a conversion held 100 ns after PD release (wake) | at most 1 LSB | 1 LSB | ff_hot | extracted core |
| Analog power-down current (supply) | at most 2 uA at ff_hot | 0.84 uA | ff_hot | extracted core |
| Analog active power (supply) | at most 200 uW at tt | 107.3 uW | tt | extracted core |
| CMP1-CMP2 offset difference, sigma of 20 seeds (offset) | at most 0.6 mV | 0.095 mV | tt | extracted core |
| Largest DNL (model) | at most 0.8 LSB | 0.63 LSB | ff_hot | model |
| Most negative DNL (model) | at least -0.8 LSB | -0.75 LSB | ss_cold | model |
| INL (model) | within 1.5 LSB | -0.88 LSB; at most 0.39 LSB | ff_hot | model |
| Model codes against transistor codes at the 8 DC inputs (agreement) | at most 1 LSB | 1 LSB | all | model, extracted core |
| Auto-zero loop phase margin, both loops (stability) | at least 60 deg | 100.9 deg | ff_hot | extracted cmp |
| Bias within 2% after PD release (bias_wake) | at most 60 ns | 30.0 ns | all | extracted cmp |
| Failed checks of the logic bench around the model (logic) | 0 | 0 | | RTL and model in Icarus |
| Outputs unknown after reset (logic) | 0 | 0 | | RTL in Icarus |
| Routing and DRC violations of column_ctrl (flow) | 0 | 0 | | routed column_ctrl |
| Setup and hold slack at slow and fast corners, 5% derate (flow) | at least 0 ns | 0.338 ns, 0.170 ns | | routed column_ctrl |
| Comparator input-referred noise, .noise estimate (noise, stretch) | at most 400 uV | 321 uV | ff_hot | extracted cmp |
| DNL (model, stretch) | within 0.5 LSB | **0.63 and -0.75 LSB, unmet** | ff_hot, ss_cold | model |
| DNL12 in 12-bit mode (model, stretch) | within 0.8 LSB12 | **4.88 and -1.00 LSB12, unmet** | ff_hot | model |

The model rows come from model/column_model.sv with column_ctrl's RTL in Icarus. Its parameters are
taken from block runs on the extracted core at the same corner, and it converts x = -8 to 520 in
steps of 1/16 LSB with the CMP1-CMP2 offset difference at minus three sigma, zero and plus three
sigma, sigma from 20 seeded block runs. This sigma is the comparators' trip difference alone, so
the figures are no three-sigma bound for a column (note "Linearity at a coarse boundary", Other
terms). DNL is taken from the code widths of codes 1 to 510 and INL from the transitions into
codes 1 to 511, both after the same two-point correction that the code
error uses; each figure is the worst of the three sweeps. The note "Linearity at a coarse boundary"
gives the terms. The model's comparator integrates its overdrive, and the lock takes back the area
of X's dip from a decision still under way (design failure notes, "Model too kind at the top of the
range"). With the comparator's clamp on its second stage (design failure notes, "Comparator with a
clamp and an auto-zeroed third stage") code 510 keeps 0.25 LSB at ss_cold and 0.375 LSB at ff_hot,
so the most negative DNL is met with little margin at ss_cold and misses the 0.5 LSB stretch.

In 12-bit mode the model converts x = -1 to 513 in steps of 1/64 LSB at ss_cold and ff_hot, with
the same three offset cases. The code falls back by 1 to 2 LSB12 where the lock moves from one step
to the next, by 8 times the boundary step, and is monotonic elsewhere. The section 12-bit mode of
the datasheet gives the transistor sweeps, the noise estimate and the model's DNL12 and INL12.

`signoff run` notes several rows as "met on the schematic". The cells file of each bench in the
same run holds rampnet and cmp as extracted by Magic, which is what the tables say.

The project's own rows hold the budgets that the rows above rest on:

| Row | Limit | Result | Worst corner | Netlist |
|---|---|---|---|---|
| S1 off before a staircase edge (function) | at least 3 ns | 4.76 ns | ss_cold | extracted core |
| Downward shift of X1 at lock (rampnet_lock) | at least -0.59 mV | -0.43 mV | ss_cold | extracted rampnet |
| Excursion of X1 at the lock (rampnet_lock) | at most 3 mV | **5.3 mV, unmet** | ff_hot | extracted rampnet |
| Excursion of X2 at the lock (rampnet_lock) | at most 3 mV | **4.0 mV, unmet** | ff_hot | extracted rampnet |
| Break-before-make gaps in rampnet (rampnet_lock) | at least 0.2 ns | 0.31 ns | ff_hot | extracted rampnet |
| Input plates 30 clocks after a full-scale return (sh_track) | at most 0.1 LSB | 0.083 LSB | ss_cold | extracted core |
| Comparator delay after a 15 mV step (cmp_step) | at most 13 ns | 8.1 ns | ss_cold | extracted cmp |
| Comparator delay after a 2 mV step that follows -30 mV (cmp_step) | at most 16 ns | 14.9 ns | ff_hot | extracted cmp |
| Comparator delay on the fine ramp (cmp_step) | 5 to 20 ns | 16.3 to 18.4 ns | ss_cold | extracted cmp |
| Systematic DNL step below a coarse boundary (fine_gain) | at most 0.33 LSB | 0.26 LSB | ff_hot | extracted core |
| CMP1-CMP2 offset difference at every corner, 20 seeds (offset) | at most 0.18 mV | 0.161 mV | ff_hot | extracted core |
| Corrected edges of codes 1 and 511 against x = 1 and 511 (model) | at most 1.5 LSB | 1.02 LSB | ss_cold | model |
| Model codes against transistor codes at x = 508.25, 509.25, 510.25 (agreement) | at most 1 LSB | 1 LSB | ss_cold | model, extracted core |
| Peak memory of the model's largest sweep (model) | at most 500 MB | 11.5 MB | ss_cold, ff_hot | model |
| 12-bit code against the model at the 8 DC inputs (agreement12) | at most 8 LSB12 | 2 LSB12 | tt, ss_cold | model, extracted core |
| Backward step of the 12-bit code inside segment 4 (sweep12) | 0 LSB12 at tt | 0 LSB12 | tt | extracted core |
| Fall-back of the 12-bit code at zero offset difference (model) | at most 2.64 LSB12 | 2 LSB12 | ff_hot | model |
| Skew of the eight buffered phases (phases) | at most 125 ps | 53.4 ps | ss_cold | kit buffers |

Two rows are unmet and stand in `signoff/pending` with their figures, beside three listed items
that no CI row holds; the column ends SIGNOFF OPEN:

- The lock excursion of X1 and X2 (3 mV): 1 pF on each bottom plate cut X1's dip from up to 18.5 mV
  to about 3 mV and its area, which is what a pending decision loses, from up to 34 to 3.7 mV ns,
  but S5's and S6's forming channels still lift the plates by up to 5.3 mV. Eight attempts are
  recorded in the design failure notes.
- The offset margin at ff_hot: over 40 seeds (`make offset`) the offset difference is 0.158 mV sigma,
  against the 0.14 mV that would hold the 0.18 mV row for any draw of 20 seeds.
- The model's lock change: at tt the model moves the lock from step 5 to 6 about 3 LSB above the
  transistors, because its X1 lacks a slow tail of the staircase settling. The 9-bit codes are
  unaffected, and the 12-bit fall-back lands at another input with the same size.
- The Icarus test of column_ctrl with a zero-delay comparator (a listed miss).

The runs at the corner crossings and with mismatch, outside CI, are in the note "Corner crossings
and mismatch".

The drawn cells each have a configuration of their own, signoff/rampnet.toml and signoff/cmp.toml,
which check DRC in KLayout's deck and Magic's full rules, LVS with Magic and Netgen, and one row on
the extracted cell (lock_shift and az_stability). Both end SIGNOFF PASS. Five faults are planted and
caught: a C1 unit wired to X2 (LVS) and undersized lock dummies (lock_shift) in rampnet,
bottom-plate switches with one finger instead of two (model_range), the CMP2 code without its
16-count correction, and the 12-bit count without its plus one for a fall just after a rising
edge (both logic bench).

![rampnet](doc/rampnet.png)

![cmp](doc/cmp.png)

`bash .ci/run` on a clean clone with an empty HOME, in a folder whose name has capitals (pytest
beside `signoff run` on the three configurations), took 27 min 15 s of wall time on 8 cores on
2026-12-24 (commit 96c6cd0): 218 tests passed with one expected failure, rampnet and cmp ended
SIGNOFF PASS, and the column SIGNOFF OPEN with only its listed rows open. The same run on commit
89e73c4, after the measurement code was tidied, took 24 min 25 s with the same figures (the model's
peak memory within 0.1 MB). The same steps took
29 min 30 s on commit 6c9fd4c with pytest ahead of the sign-off runs, and 16 min 7 s on commit
d43b191, before the 12-bit mode.

## Use

Two commands cover the work. The first converts the eight DC inputs of the
specification, with four dark and four full-scale points, at the typical corner and
prints the codes. The second runs the tests, pytest beside the whole sign-off.

```
make convert
make test
```

`make convert CORNER=ss_cold` converts at another corner. `make test` runs `signoff run` on
every configuration in signoff/, the drawn cells first. Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws rampnet and cmp with layout/core.py into build/layout/ |
| `make flow` | runs the stock OpenROAD flow on column_ctrl with flow/flow.py, in build/flow/ |
| `make plots` | writes the layout pictures with layout/plot.py, and the conversion and transfer plots with doc/plots.py from a waveform run and the model bench of the last `signoff run` |
| `make crossings` | the shortest bench of each block at the six corner crossings, outside CI |
| `make mismatch` | the convert bench at tt with five fixed mismatch seeds, outside CI |
| `make top` | x = 506 to 511.75 in quarter-LSB steps on the extracted core and in the model, at tt, ss_cold and ff_hot, outside CI (about 20 minutes) |
| `make offset` | the CMP1-CMP2 offset difference with 40 fixed seeds at tt, ss_cold and ff_hot, outside CI |
| `make histogram` | a sine-wave code-density record of 65,536 conversions in the model at ss_cold and ff_hot, beside the model bench's ramp, outside CI |

`JOBS=4` lets `make crossings`, `make mismatch` and `make offset` run four ngspice processes at a time.

## Tools

The project needs `signoff`, the sign-off command installed on this machine, along with
ngspice, Icarus Verilog, the SKY130 kit under `$PDK_ROOT`, Python's klayout module (which draws
the core and the plots), the OpenROAD flow scripts at `$FLOW_HOME` with OpenROAD and Yosys (the
flow bench), and the Magic and Netgen that signoff runs for DRC and LVS. `signoff run` prints a
verdict on its last line. Only SIGNOFF PASS means the column is signed off. SIGNOFF OPEN
means that every check that failed is listed in `signoff/pending`, with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | bias, sh, rampnet, cmp and the column netlist |
| layout/ | klayout.db script of the core and the script of its pictures |
| rtl/ | column_ctrl |
| model/ | real-number model of the analog column, the bench's ramps, and its characterisation from block runs |
| benches/ | ngspice decks, their stimulus generator and post script, the model, agreement and logic benches |
| measure/ | code error, raw error, latency, wake shift, DNL and INL, in Python |
| flow/ | OpenROAD flow script, configuration and SDC of column_ctrl |
| tests/ | pytest of the measurements and of the model, the Icarus test of column_ctrl, planted faults |
| signoff/ | configurations, the locked limits and the pending list |
| crossings/ | configurations of the runs outside CI |
| doc/ | datasheet, design review, linearity budget, crossings, design failure notes, plots |
