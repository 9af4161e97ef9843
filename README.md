# rajramp-column

rajramp-column is one column of a 9-bit, 640 ns two-step single-slope ADC for a
high-frame-rate SKY130 image sensor. The column samples the pixel line onto two
capacitors, finds the coarse step of a shared 16-step staircase with CMP1, and then
counts a shared fine ramp down through that step. A second comparator, CMP2, works
half a step lower, so a coarse decision made late by comparator delay or offset is
still converted correctly. The code is D = 32A - B, or 32A - 16 - B when CMP2 decides.
The analog part is power-gated between row reads.

The analog blocks are transistor-level SPICE on nfet_01v8, pfet_01v8 and
cap_mim_m3_1. The control logic is synthesisable SystemVerilog for sky130_fd_sc_hd,
and runs in the transistor benches as RTL in ngspice's d_cosim with Icarus.

## Block diagram

```
             RAMPC  RAMPF  VREF  VREFH                    IBIAS
               |      |      |     |                        |
           +---+------+------+-----+---+               +----+----+
           |          rampnet          |               |   bias  |
           |  S1..S6, C1 = C2 = 4 pF   |               +--+---+--+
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
        RST_N --->|  D = 32A - B, PD and reset sequencing  |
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
| CODE[8:0] | out | code, held while VALID is high |
| VALID | out | high from the end of a conversion to the next hold |
| VDDA, VDDD, VSS | supply | 1.71 to 1.89 V |

## Results

Figures come from `signoff run signoff/rajramp_column.toml` on 2026-12-23, at the corners tt
(1.8 V, 27 C), ss_cold (ss, 1.71 V, -20 C) and ff_hot (ff, 1.89 V, 85 C). The core, rampnet and
both comparators, is drawn, and its extracted netlist (capacitance only) is simulated in every
bench that uses it. sh and bias are schematics with estimated wire loads, and so are the wires
between blocks. The worst corner is given.

| Row | Limit | Result | Worst corner | Netlist |
|---|---|---|---|---|
| Raw code error, back-to-back conversions (function) | at most 8 LSB | 5 LSB | ss_cold | extracted core |
| Code error at the 8 DC inputs after two-point correction (convert) | at most 1.5 LSB | 0.59 LSB | ff_hot | extracted core |
| Code valid after hold (convert) | at most 68 clocks | 66.0 clocks | all | extracted core |
| Code shift of a conversion held 100 ns after PD release (wake) | at most 1 LSB | 1 LSB | ss_cold, ff_hot | extracted core |
| Analog power-down current (supply) | at most 2 uA at ff_hot | 0.93 uA | ff_hot | extracted core |
| Analog active power (supply) | at most 200 uW at tt | 86.3 uW | tt | extracted core |
| CMP1-CMP2 offset difference, sigma of 20 seeds (offset) | at most 0.6 mV | 0.074 mV | tt | extracted core |
| Auto-zero loop phase margin (stability) | at least 60 deg | 73.8 deg | ss_cold | extracted cmp |
| Bias within 2% after PD release (bias_wake) | at most 60 ns | 56.4 ns | ss_cold | extracted cmp |
| Comparator input-referred noise, .noise estimate (noise, stretch) | at most 400 uV | 270 uV | ff_hot | extracted cmp |
| DNL, INL (model), model against transistors (agreement) | | not built yet | | |

`signoff run` notes the stretch row noise as "met on the schematic". The cells file of that bench
in the same run holds cmp as extracted by Magic, which is what the table says.

The project's own rows hold the budgets that the rows above rest on:

| Row | Limit | Result | Worst corner | Netlist |
|---|---|---|---|---|
| S1 off before a staircase edge (function) | at least 3 ns | 4.78 ns | ss_cold | extracted core |
| Downward shift of X1 at lock (rampnet_lock) | at least -0.59 mV | -0.07 mV | ff_hot | extracted rampnet |
| Break-before-make gaps in rampnet (rampnet_lock) | at least 0.2 ns | 0.68 ns | ff_hot | extracted rampnet |
| Input plates 30 clocks after a full-scale return (sh_track) | at most 0.1 LSB | 0.083 LSB | ss_cold | extracted core |
| Comparator delay after a 15 mV step (cmp_step) | at most 13 ns | 12.7 ns | ff_hot | extracted cmp |
| Comparator delay on the fine ramp (cmp_step) | 5 to 20 ns | 12.2 to 17.6 ns | tt | extracted cmp |
| Systematic DNL step below a coarse boundary (fine_gain) | at most 0.33 LSB | 0.22 LSB | ff_hot | extracted core |
| CMP1-CMP2 offset difference at every corner, 20 seeds (offset) | at most 0.18 mV | 0.161 mV | ss_cold | extracted core |

The boundary DNL that these give, 0.45 to 0.74 LSB at three sigma, is worked out in the note
"Linearity at a coarse boundary", and the runs at the corner crossings and with mismatch, outside
CI, in the note "Corner crossings and mismatch", both in doc/.

The drawn cells each have a configuration of their own, signoff/rampnet.toml and signoff/cmp.toml,
which check DRC in KLayout's deck and Magic's full rules, LVS with Magic and Netgen, and one row on
the extracted cell (lock_shift and az_stability). Both end SIGNOFF PASS.

![rampnet](doc/rampnet.png)

![cmp](doc/cmp.png)

`bash .ci/run` on a clean clone with an empty HOME (pytest, then `signoff run` on the three
configurations) took 630 s and 659 s of wall time on 8 cores in its two runs of 2026-12-23: both
times 69 tests passed with one expected failure, rampnet and cmp ended SIGNOFF PASS and the column SIGNOFF OPEN with only its
pending rows open.

The rows in `signoff/pending` are still open: the real-number model and the linearity rows it
judges, the model's agreement with the transistors, the logic bench and the OpenROAD flow of the
control logic, the planted faults of the model and the logic, and the datasheet.

## Use

Two commands cover the work. The first converts the eight DC inputs of the
specification, with four dark and four full-scale points, at the typical corner and
prints the codes. The second runs the tests, pytest and then the whole sign-off.

```
make convert
make test
```

`make convert CORNER=ss_cold` converts at another corner. `make test` runs `signoff run` on
every configuration in signoff/, the drawn cells first. Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws rampnet and cmp with layout/core.py into build/layout/ |
| `make plots` | writes the layout pictures in doc/ with layout/plot.py |
| `make crossings` | the shortest bench of each block at the six corner crossings, outside CI |
| `make mismatch` | the convert bench at tt with five fixed mismatch seeds, outside CI |

`JOBS=4` lets the last two run four ngspice processes at a time.

## Tools

The project needs `signoff`, the sign-off command installed on this machine, along with
ngspice, Icarus Verilog, the SKY130 kit under `$PDK_ROOT`, Python's klayout module (which draws
the core) and the Magic and Netgen that signoff runs for DRC and LVS. `signoff run` prints a
verdict on its last line. Only SIGNOFF PASS means the column is signed off. SIGNOFF OPEN
means that every check that failed is listed in `signoff/pending`, with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | bias, sh, rampnet, cmp and the column netlist |
| layout/ | klayout.db script of the core and the script of its pictures |
| rtl/ | column_ctrl |
| benches/ | ngspice decks, their stimulus generator and post script |
| measure/ | code error, raw error, latency and wake shift, in Python |
| tests/ | pytest of the measurements, the Icarus test of column_ctrl, planted faults |
| signoff/ | configurations, the locked limits and the pending list |
| crossings/ | configurations of the runs outside CI |
| doc/ | design review, linearity budget, crossings, design failure notes, layout pictures |
