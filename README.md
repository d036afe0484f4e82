# ARLINQ

ARLINQ is a fractional-N all-digital PLL on IHP SG13G2 that supplies the shared
four-phase receive clock of a four-lane serial receiver. An LC DCO tuned over
6.1 to 6.4 GHz is divided by two into I and Q at 3.05 to 3.2 GHz, and six
CML-to-CMOS buffers deliver CK000, CK090, CK180 and CK270 to the lanes, the
feedback clock CKFB to the counter and the TDC, and a matched dummy on Q. The
loop locks to a 125 MHz reference through a DTC-assisted TDC. The DTC delays the
reference by round((1 - PHR_F) x G) codes, so that a 4-bit vernier TDC measures
only the residue, and a sign-sign LMS correlation of the phase error with PHR_F
tracks the DTC gain G.

```
FREF -+-> dtc ---- FREF_DLY --+--> tdc START           tdc Q[15:0] ---------------+
      |    ^ EK/EB[39:0]      +--> counter             COUNT[7:0] EARLY REF_OK ---+
      |    |                        ^ CKFB   CK_TDC --> tdc STOP                  |
      +-> logic clock (FREF inverted)                                             v
           |                                                        logic (125 MHz)
           +<----------------- DTC code, BAND[4:0], FINE[7:0] --------------------+
dco (+ coil) -- CKV --> div2 --I--> phase_buf: CK000 CK180 CKFB
                             --Q--> phase_buf: CK090 CK270 dummy
```

## 1 Results

The first loop is built, and its lock on transistors is not signed off yet. Every block is a
schematic cell of transistors with estimated wire loads, and no layout has been
drawn. The block figures below come from each block's own bench, run with
`python -m arlinq.ngspice benches/BLOCK.cir --corner CORNER` (schematic
transistors), in the run folders `run/BLOCK/` of the block designs, which are
not committed. The same benches run inside the `blocks` bench of
`signoff run signoff/arlinq.toml`. The TDC, divider and phase buffer figures
are left out until a sign-off run reports them.

| Figure | tt | slow | fast | Limit | Source |
|---|---|---|---|---|---|
| Lowest band (GHz) | 5.625 | 5.482 | 5.755 | at most 6.1 | DCO bench, schematic |
| Highest band (GHz) | 6.964 | 6.865 | 7.028 | at least 6.4 | DCO bench, schematic |
| Least band overlap (%) | 49.4 | 41.5 | 55.6 | at least 30 | DCO bench, schematic |
| Largest DCO device voltage (V) | 1.22 | 1.16 | 1.28 | at most 1.5 | DCO bench, schematic |
| Mean fine LSB (MHz) | 0.409 | 0.391 | 0.425 | 0.35 to 0.5 | DCO bench, schematic |
| DTC step (ps) | 34.3 | 48.2 | 24.4 | 9 to 30 (design budget) | DTC bench, schematic |
| DTC range margin (ps) | 974 | 1505 | 601 | at least 0 | DTC bench, schematic |
| Counter at 3.5 GHz | counts | counts | counts | counts | counter bench, schematic |
| Bias current (uA) | 49.8 | 52.5 | 51.1 | | bias bench, schematic |
| DCO power (mW) | 5.55 | 5.30 | 6.22 | 8 (budget) | DCO bench, band 0 |

The behavioural closed loop (RTL logic with behavioural blocks at typical,
`vvp -n build/logic/arlinq_loop_tb.vvp`) passes its 12 cases. It locks from a
0.15 UI lead in 0.63 us, and from G started 30 % high or low with a lead or lag
of up to 0.45 UI in 4.1 to 4.7 us with G within 1.2 %. At FCW 25.0025 with a
10 % drift of the DTC step, G stays within 0.94 %.

The DTC step misses its design budget at slow (48 ps against 30 ps), so G is
6.6 there. This rests on the delay of two gated inverters at the slow corner and
is described in the design notes.

Lock on transistors is not signed off yet. The settling run (DTC and TDC as
transistors, logic by d_cosim, behavioural DCO, divider and counter fitted at
the corner) and the ten-cycle run (every block as transistors) are built. In
`signoff run` the settling run is longer than its 45-minute limit, and the
ten-cycle run stops in its placement pre-run with a transient operating-point
failure, so the rows lock_tt, cycles_tt and power stand in `signoff/pending`. A ten-cycle run at
typical made outside sign-off (run folder `run/cycles/cycles-tt`, not committed,
read from its cycle record) sampled counts that advance by 9 or 10 a cycle, as
FCW 25.125 requires, and raised the fine code from its preset 95 while the
phase error was positive. That run took more than 40 minutes for its closed-loop
part. Every row not met yet is listed in `signoff/pending` with its reason, and
every bench prints its CPU time as `cpu_seconds`.

## 2 Use

The main job closes the loop at the typical corner on transistors (the settling
run and the ten-cycle run), and the tests check the measurement code and the
loop logic.

| Command | What it does |
|---|---|
| `make loop` | settling and ten-cycle runs at the typical corner |
| `make test` | pytest of the measurement code and the behavioural loop testbench |
| `.ci/run` | installs what it needs, builds, tests and runs `signoff run` on every configuration |

The project needs the `signoff` command, which judges every row of the
specification at every corner. Only a last line of `SIGNOFF PASS` is signed off.
Rows not met yet, and parts not built yet, are listed in `signoff/pending`.

## 3 Layout of the Sources

The sources are arranged as shown below.

| Folder | Contents |
|---|---|
| `xschem/` | one xschem cell a block, netlisted into `build/cells/` by the Makefile |
| `spice/` | the loop composed from the cells |
| `benches/` | ngspice bench decks |
| `arlinq/` | bench commands and measurement code (Python) |
| `rtl/` | loop logic (SystemVerilog) |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | design review and design notes |
