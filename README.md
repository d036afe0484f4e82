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

RESULTS_TABLE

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
