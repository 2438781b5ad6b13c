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
