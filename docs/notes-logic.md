## Logic (rtl/): decoder, count extension, filter, dual path, preset, co-simulation

First cut of the loop's logic, with the sequencer, band search, calibration, lock detection and registers
still to come. Every figure here is from the RTL (Verilator 5.046, Icarus 13.0, yosys 0.69 with
read_slang, ngspice 45), not from a schematic; the logic has no corners.

### What is built

| file | module | what it does |
|---|---|---|
| rtl/tdc_decode.sv | tdc_decode | Q[31:0] to e = ones - 16; Q[0] = 0 gives -16 (first-tap rule); all ones gives +16; both raise sat |
| rtl/edge_ext.sv | edge_ext | REF edges counted on REFB's falling edge, DIVR edges in Gray code; at REFB's rising edge a count difference saturates e in its direction; a difference beyond +-1 goes into an offset (slipped cycles are not paid back, as in a PFD) |
| rtl/dlf.sv | dlf | s1 = s + b*e, y = a*e + s1, yi = floor(y + 1/2), s <= s1 - gb*KI_KP; 12 fraction bits; s held within +-32 P codes |
| rtl/dualpath.sv | dualpath | P = clamp(yi, -15, 15) + 15; q = +1 where yi >= 15, -1 where yi <= -15; I <= clamp(I + q, 0, 127); gb = the step I took (no give-back where I is clamped) |
| rtl/adpll_core.sv | adpll_core | two-flop release of RSTN on REFB; preset or mid-scale load while held; output register and select |
| rtl/adpll_cosim.sv | adpll_cosim | din[73:0] / dout[32:0] in the layout of the brief, gains A, B, KI_KP as parameters |

Rounding: yi = floor(y + 1/2), to the nearest P code, halves upward (-14.5 reads -14, +14.5 reads 15).
Fixed point: a = round(A * 4096), b = round(B * 4096), KI_KP the same: at the defaults a = 5325/4096,
b = 67/4096 (+0.4 % on 0.0163), KI_KP = 4.
Reset and preset: while RSTN is low, and for two REFB edges after it rises, the code registers load the
preset inputs (PRESET = 1; P above 30 is taken as 30) or mid-scale (BAND 32, I 64, P 15, s 0); the
outputs show those values directly from the start (RSTN is in the output select, so they are known
before the first clock edge even in Icarus). The first filter update is on the third REFB rising edge
after RSTN rises; the edge counts start equal one cycle before it.
Sign convention: e > 0 is DIVR late; it raises P and I, so the DCO must run faster as P and I rise.

### Design failures, with cause and fix

1. **ngspice's d_cosim shim cannot carry the one-vector layout.** Cause: vlnggen compiles ngspice's
   verilator_shim.cpp, which sets and reads port bits with `1 << bit` on an int: a 74-bit input (a
   Verilator VlWide) does not compile ("macro VL_DATA passed 5 arguments"), and bits 32 and above of the
   33-bit output would read the wrong bit. The shim also frees the Verilator context at the end of setup
   while the model keeps using it. Fix: rtl/logic.mk writes a patched copy of the shim into
   build/logic/shim (width-aware bit helpers, the context kept) and puts it first on vlnggen's sourcepath
   through the build folder's .spiceinit; the patch stops the build if the installed shim changes.
2. **vlnggen names its library after a `.v` file.** Cause: the sources are `.sv`, so it writes `.so`.
   Fix: the recipe renames it to build/logic/adpll_cosim.so.
3. **Outputs unknown before the first clock in Icarus.** Cause: RSTN low from time zero gives no negedge
   event, so the release flops stay X until the first REFB edge and the output select with them. Fix: RSTN
   itself joins the select (a reset flop is level-sensitive at power-up in silicon too).
4. **The RTL test expected the integral code to run to its end within 200 saturated cycles.** Cause: the
   test was wrong, the design right: with e held at +16, each integral step gives back KI_KP = 4 P codes
   while the integrator gains b * 16 = 0.26 a cycle, so I slews 0.065 codes a cycle, about 1000 cycles for
   63 codes. This is review finding R6 (slow acquisition through the anti-windup): the acquisition gear
   (P at +-15, I one step a cycle, integrator frozen) comes with the sequencer. Fix of the test: 1200 and
   2400 saturated cycles, each checked against the model.
5. **The test's summary was not the last line.** Cause: Verilator and Icarus print a line of their own on
   `$finish`. Fix: the test ends by running out of events, with no `$finish`.

### Recorded runs (RTL, 2026-12-20)

| run | result |
|---|---|
| `make test-rtl` (Verilator, default gains) | 68060 passed, 0 failed |
| `make test-rtl-icarus` (Icarus) | 68060 passed, 0 failed |
| `make test-gate` (yosys's synthesised core in Icarus) | 68048 passed, 0 failed (the filter output has no name there: 12 checks fewer) |
| `make test-rtl LOGIC_A=1.12 LOGIC_B=0.014 LOGIC_KI_KP=3.5` | 68060 passed, 0 failed (gains overridden on the build) |
| fault: quantizer threshold at +14 (one code inside the limiter), Verilator | 62369 passed, 5691 failed |
| `make cosim-smoke` (ngspice 45, d_cosim, 400 ns) | smoke_p_reset = 20, smoke_i_reset = 51, smoke_p_max = 30, smoke_p_end = 29, smoke_i_end = 59, smoke_band_end = 37, smoke_e_end = 16, smoke_pass = 1 |
| d_cosim delay: REFB edge (mid-swing) to the first P bit at mid-swing, smoke deck | 7 ps with `delay=1p` (REFB mid-swing at 20.015 ns, P bit 1 at 20.022 ns); 1.006 ns with d_cosim's default delay (21.021 ns) |
| `make logic-synth` (yosys `read_slang`, `synth -top adpll_core`) | 1000 cells, 65 flip-flops, no latch |

The RTL test covers: outputs known in reset before any clock; preset load and hold (BAND, I, P, s),
P = 31 taken as 30; y at 14, 15, 16, -14, -15, -16, 30, -30 and at the rounding halves (14.49, 14.5,
-14.5, -14.51): P, q, I and the give-back; no give-back at I = 127 and I = 0; 1200 cycles at e = +16 and
2400 at -16 (P never above 30, I to both ends); slow ramps at e = +-1 through both thresholds; every
clean thermometer 0..32; every single bubble off tap 0 (within one code); the falling edge at every tap
1..31 (-16); the count extension (a missing DIVR edge, extra edges, a difference beyond one absorbed,
reset making the counts equal); NSEL through its register; CAL = 0. A model of the filter in integers
follows every update and P, I, q, e, sat and s are compared each cycle.
