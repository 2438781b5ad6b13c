* div: programmable divider, a Vaucher chain of four TSPC 2/3 cells, N = 16 + NSEL (16..31).
* IN is the DCO tap OUTA; NS0..NS3 come from code buffers (NS0 the LSB). The modulus runs up the chain
* active-low (MODOUTB of a cell into MODINB of the one before it); the last cell's MODINB is tied low
* (always active). DIV is the first cell's modulus register output: high for one DCO period once every
* N periods, switched by the DCO's rising edge through one TSPC flop, so its delay from the DCO edge is
* one cell delay whatever N is (the divider's later cells never reach DIV's timing).
* DIV is switched by the same DCO edge in every cycle, so the retime flop (cell retime, placed beside the
* divider in the loop) samples it on the DCO's falling edge with the same margin at every N.
* Devices: 4 x 30 = 120. Load on IN: 20 fins of clock gates in the first cell.
* The cells' netlists are supplied by signoff (build/xschem/tspc23.spice); this file only instantiates.
.subckt div IN NS0 NS1 NS2 NS3 DIV VDD VSS
* cell 0: clocked by the DCO; its MODOUT is DIV
X0 IN  m1b NS0 f1 DIV m0b VDD VSS tspc23
* cell 1..3: each clocked by the previous cell's FOUT
X1 f1  m2b NS1 f2 q1 m1b VDD VSS tspc23
X2 f2  m3b NS2 f3 q2 m2b VDD VSS tspc23
X3 f3  VSS NS3 f4 q3 m3b VDD VSS tspc23
.ends div
