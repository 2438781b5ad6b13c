# Leaf cells

xschem schematics, one block a file, netlisted by `make netlists` into `build/xschem/CELL.spice`
(`xschem -n -s -q -x --rcfile cells/xschemrc`). The kit has no xschem symbols, so the project has its own:

| symbol | SPICE line | pins and their offsets from the instance origin |
|---|---|---|
| `nmos_lvt.sym`, `pmos_lvt.sym` | `N<name> D G S B nmos_lvt l=.. nfin=..` | D (20,-30), G (-20,0), S (20,30), B (20,0) |
| `cap.sym` | `C<name> P M {value*cscale}` written as `value=\{X*cscale\}` | P (0,-30), M (0,30) |
| `res.sym` | `R<name> P M {value*rscale}` written as `value=\{X*rscale\}` | P (0,-30), M (0,30) |

Instance names of transistors start with N (BSIM-CMG through OSDI). Nets are joined by `lab_pin.sym` labels
placed on the pins; ports are `ipin.sym`, `opin.sym` and `iopin.sym`, written in the order of the
subcircuit's ports, supplies VDD and VSS last. Every local net (inner nets and outputs) carries a wire load
`cap.sym` of `\{wire*cscale\}` to VSS. Each device has a short text beside it with the reason for its size.

## The output clock gate (`clkgate.sch`, design review R27)

`clkgate DCO EN DCOG VDD VSS`, 30 devices, on the DCO's rail: DCOG = DCO and EN, opened and closed only
while DCO is low. EN (the logic's out_en through its code buffer, asynchronous to the DCO) passes two
rising-edge pass-gate flops clocked from DCO (a synchroniser), then a latch transparent while DCO is low,
then a NOR with the inverted DCO. Three clock phases from DCO: c1 (inverted; the NOR's clock input, the
masters' and latch's nmos), c2 (true; their pmos and the slaves' nmos), c3 (inverted, later; the slaves'
pmos): masters and latch are shut before the slaves open, and the latch opens only once c1 has forced
DCOG low. Its input inverter is 2 + 2 fins, as the output buffer's first stage was, so the DCO's tap OUTC
keeps its load. Dynamic storage (no keepers): it needs the DCO running, which it always is. Bench
`clkgate` (benches/clkgate.sp); the design notes, "The output clock gate".
