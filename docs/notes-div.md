# Divider, retime, reference buffer, output buffer (block "div")

Every figure here comes from the transistor schematics (leaf cells netlisted from cells/*.sch, wire loads
of 0.15 fF a net), nothing is extracted. Bench "div" (benches/div.sp, post script benches/div_post.py).

## What was built

- `tspc23` (cells/tspc23.sch, 30 devices): a 2/3 cell of a Vaucher chain made of two TSPC flops clocked by
  FIN. Counter flop: Q1 <- NOR(Q1, QM.P) (stage 1 is an AOI21); FOUT = not Q1, so FOUT rises on the
  decision edge and the next cell's modulus has two to three FIN periods to settle. Modulus flop:
  QM <- Q1.MODIN, written as NOR(FOUT, MODINB), so the modulus runs up the chain active-low (MODOUTB of a
  cell into MODINB of the cell before it; the last cell's MODINB tied to VSS). MODOUT = QM is high for one
  FIN period once a chain cycle. Ports: `tspc23 FIN MODINB P FOUT MODOUT MODOUTB VDD VSS`.
- `div` (spice/div.sp): four tspc23, N = 16 + NSEL. DIV is the first cell's MODOUT: switched by the DCO's
  rising edge through one TSPC flop, so its delay from the DCO edge is one cell delay whatever N is (the
  case of the second review is designed out at its cause). DIV is high for one DCO period every N.
- `retime` (cells/retime.sch, 15 devices): a negative-edge (n-type) TSPC flop with a two-inverter clock
  delay and an output inverter. It samples DIV on the DCO's falling edge, delayed about 15 ps (tt), which
  puts DIV's transition (7 to 21 ps after the rising edge) near the middle between two sampling edges.
- `refbuf` (8 devices): REF_IN -> inverter -> inverter -> REF; REFB from a separate two-inverter branch off
  the first stage, so the logic's clock does not load REF.
- `outbuf` (8 devices): four inverters, 2 / 5 / 12 / 28 fins, equal pmos and nmos fins.

## Design failures, each with its cause and fix

1. **No operating point.** ngspice failed the DC operating point of every deck holding a TSPC cell
   (gmin and source stepping both failed, NaN at every node). Cause: a TSPC flop's stage-3 output floats
   while the clock is low and has no DC solution but leakage. Fix: the bench starts the transient with
   `uic`; nothing depends on the initial state (the first DIV periods are dropped).
2. **Later cells miscounted at tt (N = 22 read 22, 14, 22, 14).** Cause: in a slow cell (a clock phase of
   up to 1 ns) the counter's stage-1 node X1, held low through a long clock-high phase, was kicked to
   0.24 V at the clock edge (the clock pmos's gate-drain coupling and the charge of the pmos stack when Q1
   falls), and the half-on stage-2 nmos then discharged Y1, which should have stayed high; Q1 rose a
   second time. Fix: a 1-fin keeper pmos on Y1 and on YM, gated by the flop's output (on while the output
   is low, which is when Y must stay high), and the stage-1 clock pmos cut from 4 to 2 fins. 2 devices a
   cell, 30 instead of 28.
3. **The first cell lost its swallow at ss, 4 and 6.5 GHz (N = 19 read 18, N = 31 read 30), not at 8 GHz.**
   Cause: in stage 3 the data nmos sat next to the output and the clock nmos at VSS; when the clock fell,
   the precharged Y turned the data nmos on and the output (MODOUT = 1, now floating) shared its charge
   with the discharged middle node, dropping to about 0.5 V at 0.665 V: the AOI's MODOUT input then lost
   its fight with the pull-up. Fix: the clock nmos next to the output in every stage 3, so the output is
   cut off from the stack while it floats.
4. **(Avoided by design) TSPC output glitch.** A TSPC stage-3 output that stays high across a clock edge
   dips while Y discharges. The counter's Q1 and the modulus QM are never high for two edges running, so
   the modulus is kept active-high in the register and runs active-low between cells; the retime flop is
   the n-type TSPC, whose quiet state is a held high (QB = not DIV, mostly high).
5. **Retime setup margin only 17 ps at ss** when sampling straight on the DCO's falling edge: the bench's
   OUTA is 40 to 44 % duty at ss (the pmos is weaker hot and slow), which brings the falling edge closer
   to DIV's transition. Fix: two inverters in the retime flop's clock (15 devices): the sample moves about
   15 ps (tt) later, by a delay that tracks DIV's own delay over the corners; setup 39 ps, hold 84 ps at
   ss.
6. **Bench depended on a cell outside the library.** The first bench used the DCO's `dco_tap` for its OUTA
   stand-in; signoff does not supply that cell (not in the configuration's cell list) and the run stopped
   on an unknown subcircuit. Fix: bench inverters of the same sizes (4 then 12 fins).

## Recorded runs

Bench "div" run through `signoff sim signoff/adpll.toml div --corner C` on 2026-12-20 (schematic; 33 ns
transient at 6.5 GHz; wall time 3.4 min tt, 2.9 min ss, 3.6 min ff on a shared 8-core host). The margins are
the real DIV transitions' distances to the sampling edges (OUTA falling) less the retime flop's own setup
and hold, taken from the two retime copies' data walk (1.5 ps steps); "shift" is the output buffer's own
change of duty (output less input).

| figure | tt 0.7 V 25 C | ss 0.665 V 125 C | ff 0.735 V -40 C |
|---|---|---|---|
| n16 / n22 / n26 (DIVR intervals over the OUTA period) | 16.000 / 22.000 / 26.000 | 16.000 / 22.000 / 26.000 | 16.000 / 22.000 / 26.000 |
| DIV delay from the OUTA rising edge, min / max (ps) | 7.4 / 15.5 | 10.2 / 20.9 | 5.6 / 12.1 |
| retime setup, rise / fall data (ps) | 0.8 / -8.7 | 1.0 / -11.6 | 0.7 / -5.8 |
| retime hold, rise / fall data (ps) | 3.8 / 13.4 | 5.0 / 19.2 | 3.9 / 10.4 |
| setup margin at N = 16 / 22 / 26 (ps) | 59.4 / 59.4 / 59.4 | 47.5 / 47.5 / 47.5 | 64.5 / 64.5 / 64.5 |
| hold margin at N = 16 / 22 / 26 (ps) | 72.1 / 72.1 / 72.1 | 75.5 / 75.5 / 75.5 | 71.7 / 71.7 / 71.7 |
| setup_ps / hold_ps (smallest over N) | 59.4 / 72.1 | 47.5 / 75.5 | 64.5 / 71.7 |
| DIVR after the OUTA falling edge (ps) | 30.5 | 46.2 | 21.1 |
| fmax_first_ghz (two-cell chain N = 5 on a 6 to 25 GHz chirp) | >= 24.8 (chirp end) | 21.5 | >= 24.9 (chirp end) |
| OUTA duty of the bench's DCO stand-in (%) | 49.2 | 45.2 | 50.3 |
| ref_duty_pct | 50.08 | 50.04 | 50.11 |
| REFB rising against REF falling (ps) | 0.0 | -0.8 | 0.7 |
| outbuf_duty_pct (input OUTC, shift) | 48.88 (49.07, -0.18) | 44.32 (45.10, -0.78) | 50.10 (50.10, +0.01) |
| div_mw / retime_mw | 0.0149 / 0.0047 | 0.0134 / 0.0043 | 0.0178 / 0.0054 |
| outbuf_mw / refbuf_mw | 0.091 / 0.0006 | 0.092 / 0.0006 | 0.090 / 0.0006 |

The margins are the same at every N to 0.01 ps: DIV's timing no longer depends on N or on the later cells.
DIVR is high for one DCO period (143 to 150 ps at 6.5 GHz), and stays within 3 mV of the rail between
pulses (no glitch).

Private runs of the whole chain (my own deck, static NSEL, tt/ss/ff at 4, 6.5 and 8 GHz, N = 16, 19, 21,
22, 26 and 31, 20 ns each; 2026-12-20): every DIV interval after the first equals N, 54 cases of 54.

The output buffer changes the duty by less than 0.8 %; its absolute duty is the input's. The bench's OUTC
stand-in (a 3-fin inverter with 4 fF, then 4- and 12-fin tap inverters) runs at 45 % at ss, so the output
reads 44.3 %, outside 50 +- 5 %: the DCO's own OUTC duty at ss decides this figure in the loop.
