# ADPLL core clock IP

An integer-N all-digital PLL, the core clock of a many-core accelerator: 4.0 to 6.5 GHz from a 250 MHz
reference (N = 16 to 26), on ASAP7 low-threshold FinFETs at 0.7 V, designed at transistor level
(xschem leaf cells, hand-written SPICE above them, ngspice 45), with its logic in synthesisable
SystemVerilog co-simulated through d_cosim with Verilator. Its control is dual-path: the filter's
proportional output drives a small proportional bank directly through a limiter of +-15 codes, and a
three-level quantizer at that limiter's boundary steps the integral bank, so the loop gain and bandwidth
stay put as the integral code wanders.

```
REF_IN -> refbuf --REF--> tdc (32-stage line, 32 sense-amp flops on DIVR) --Q[31:0]--> logic (REFB)
                  \-REFB------------------------------------------------------------->  decode, filter,
                                                                                         limiter -> P
  DIVR <- retime <- div (4 x TSPC 2/3, N = 16 + NSEL) <- dco (3-stage ring,  <-- BAND, I, P (code buffers)
                                                          band/I/P banks) --> outbuf --> CLKOUT (20 fF)
```

The specification is the product's (its rows are locked in `signoff/adpll.limits.toml`); the plan of
blocks, ports and budgets and its review are the project's design documents. This landing is the first
one: the whole loop on transistors, locking at 6.5 GHz at the typical corner. The sequencer, band
search, calibration, lock detection, registers, the real-number model, the jitter budget and the logic's
flow come later; every row not met or not built stands in `signoff/pending`.

## Results

RESULTS_TABLE

## Commands

    make          # the closed loop on transistors at tt (6.5 GHz) and its lock transient, docs/lock_transient_tt.png
    make test     # what CI runs: builds everything from source, the RTL test, the co-simulation
                  # smoke run, then `signoff run signoff/adpll.toml`, whole, and prints signoff/pending

Both install what they need on a fresh machine (`make setup`: the Python packages numpy, scipy and
matplotlib; `.ci/run` adds the Debian packages make, g++ and patch). Other targets: `make behav` (the
behavioural loop, a design step that never stands in sign-off), `make dualpath` (the dual path at work),
`make loop-full CORNER=ss` (the whole transistor loop at another corner, over an hour).

The project needs the tested sign-off command `signoff` (on this kind of machine at /opt/signoff):
`make test` ends with `signoff run signoff/adpll.toml`, and only a run whose last line is
**SIGNOFF PASS** is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN.

## Files

`cells/` leaf schematics and the project's device symbols, `spice/` the levels above (tdc, dco, div),
`rtl/` the logic, `benches/` the decks and the loop bench, `model/` the behavioural stand-ins of the
behavioural loop, `signoff/` the configuration, the copied limits and `pending`, `tests/` the RTL test
and the smoke deck, `docs/` the design notes, the review table and the plots, `doc/` the second review's
cases.
