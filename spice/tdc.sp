* TDC: flash time-to-digital converter of the ADPLL (architecture, sections 2 and 3).
* REF runs down a line of non-inverting stages (tdc_stage: two inverters); 32 sense-amplifier flops
* (saff), clocked by DIVR, compare the outputs of stages 0 to 31 (taps L1 to L32) with VM, a fixed
* fraction of the supply (0.714 VDD, tdc_vm).
* REF's rising edge reaches every flop as a rising tap on its INP, so all 32 flops sample under the
* same conditions, and each bin is one stage delay (one rising and one falling inverter edge, so the
* bins do not alternate). Earlier cuts (docs/design-notes.md, TDC): tap k against tap k+1 gave bins in pairs
* of 10.5 and 1.5 ps (the pair's common mode at the crossing alternates); inverting stages against VM
* gave 5 ps of hysteresis (a falling tap turns off its own input device before a close decision ends).
* Q<k> = 1: REF's rising edge has passed stage k when DIVR rose. Q is a thermometer, lock at code 16.
* CAL = 1: the DCO runs down the line and REF clocks the flops (two calmux cells).
* The clock: DIVR (or REF) through calmux, then tdc_ckbuf (two inverters, 12 + 12 then 36 + 36 fins),
* whose output drives all 32 flops on one net: the smallest balanced tree, no skew between flops in the
* schematic; the ports REF, DIVR and DCO each see one 4-fin mux branch.
* Devices: 2 muxes x 12 + clock buffer 4 + 33 stages x 4 (32 sampled, one end load) + 32 flops x 15 = 640
* transistors; VM is two resistors.
.subckt tdc REF DIVR DCO CAL Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 VDD VSS
* ---- line input: L0 = REF (CAL = 0) or DCO (CAL = 1)
XMR REF DCO CAL L0 VDD VSS calmux
* ---- the line: stage k drives tap L<k+1> (middle node M<k>); flop k samples L<k+1>; stage 32 is
* the load that L32 would see further down the line
XS0  L0  M0  L1  VDD VSS tdc_stage
XS1  L1  M1  L2  VDD VSS tdc_stage
XS2  L2  M2  L3  VDD VSS tdc_stage
XS3  L3  M3  L4  VDD VSS tdc_stage
XS4  L4  M4  L5  VDD VSS tdc_stage
XS5  L5  M5  L6  VDD VSS tdc_stage
XS6  L6  M6  L7  VDD VSS tdc_stage
XS7  L7  M7  L8  VDD VSS tdc_stage
XS8  L8  M8  L9  VDD VSS tdc_stage
XS9  L9  M9  L10 VDD VSS tdc_stage
XS10 L10 M10 L11 VDD VSS tdc_stage
XS11 L11 M11 L12 VDD VSS tdc_stage
XS12 L12 M12 L13 VDD VSS tdc_stage
XS13 L13 M13 L14 VDD VSS tdc_stage
XS14 L14 M14 L15 VDD VSS tdc_stage
XS15 L15 M15 L16 VDD VSS tdc_stage
XS16 L16 M16 L17 VDD VSS tdc_stage
XS17 L17 M17 L18 VDD VSS tdc_stage
XS18 L18 M18 L19 VDD VSS tdc_stage
XS19 L19 M19 L20 VDD VSS tdc_stage
XS20 L20 M20 L21 VDD VSS tdc_stage
XS21 L21 M21 L22 VDD VSS tdc_stage
XS22 L22 M22 L23 VDD VSS tdc_stage
XS23 L23 M23 L24 VDD VSS tdc_stage
XS24 L24 M24 L25 VDD VSS tdc_stage
XS25 L25 M25 L26 VDD VSS tdc_stage
XS26 L26 M26 L27 VDD VSS tdc_stage
XS27 L27 M27 L28 VDD VSS tdc_stage
XS28 L28 M28 L29 VDD VSS tdc_stage
XS29 L29 M29 L30 VDD VSS tdc_stage
XS30 L30 M30 L31 VDD VSS tdc_stage
XS31 L31 M31 L32 VDD VSS tdc_stage
XS32 L32 M32 L33 VDD VSS tdc_stage
* ---- VM: the flops' threshold reference (tdc_vm: a resistor divider, 7 and 17.5 kohm, VM = 0.714 VDD,
* 0.5 V at tt), decoupled against the flops' kickback. VM well above an nmos fin's threshold gives the
* flops' VM-side input device overdrive at every corner; the earlier references, the line stage's own
* threshold (0.35 V) and then a 6/1-fin inverter (0.41 V at tt, 0.366 V at ss and -40 C), left it at
* almost none there, and 12 mV of delvtrand on it moved the decision by about 2 ps (docs/design-notes.md,
* TDC). Its 29 uA of static current is in the TDC's power.
XVM VM VDD VSS tdc_vm
* CVM: 100 fF; with the divider's 5 kohm a time constant of about 0.5 ns (0.6 ns at ss). At the clock
* edge the 32 flops' VM-side input devices pull charge out of VM (their sources fall): with 20 fF VM
* dipped 55 to 70 mV within 30 ps of the edge, taking that device back to low overdrive; with 100 fF and
* the divider the dip is 18 mV at ss (16 mV at ss and -40 C), and VM is back within 3 mV of its value
* before the edge 0.5 ns after it (the design notes, TDC). 300 fF read no better (what is left is the
* flops' own mismatch)
CVM VM VSS {100f*cscale}
* ---- clock: CKM = DIVR (CAL = 0) or REF (CAL = 1); the clock buffer drives CK, one net to all 32 flops.
* CK's 20-80 % rise is 6.7 ps at ss (19.5 ps from the mux alone): the flops' tail devices start the
* integration at a sharp instant, so their offsets move the decision less (about 1 ps a 12 mV with the
* mux's edge at ss and -40 C)
XMC DIVR REF CAL CKM VDD VSS calmux
XCB CKM CK VDD VSS tdc_ckbuf
* ---- flops: Q<k> = 1 when tap L<k+1> has risen past VM
XF0  L1  VM  CK  Q0  VDD VSS saff
XF1  L2  VM  CK  Q1  VDD VSS saff
XF2  L3  VM  CK  Q2  VDD VSS saff
XF3  L4  VM  CK  Q3  VDD VSS saff
XF4  L5  VM  CK  Q4  VDD VSS saff
XF5  L6  VM  CK  Q5  VDD VSS saff
XF6  L7  VM  CK  Q6  VDD VSS saff
XF7  L8  VM  CK  Q7  VDD VSS saff
XF8  L9  VM  CK  Q8  VDD VSS saff
XF9  L10 VM  CK  Q9  VDD VSS saff
XF10 L11 VM  CK  Q10 VDD VSS saff
XF11 L12 VM  CK  Q11 VDD VSS saff
XF12 L13 VM  CK  Q12 VDD VSS saff
XF13 L14 VM  CK  Q13 VDD VSS saff
XF14 L15 VM  CK  Q14 VDD VSS saff
XF15 L16 VM  CK  Q15 VDD VSS saff
XF16 L17 VM  CK  Q16 VDD VSS saff
XF17 L18 VM  CK  Q17 VDD VSS saff
XF18 L19 VM  CK  Q18 VDD VSS saff
XF19 L20 VM  CK  Q19 VDD VSS saff
XF20 L21 VM  CK  Q20 VDD VSS saff
XF21 L22 VM  CK  Q21 VDD VSS saff
XF22 L23 VM  CK  Q22 VDD VSS saff
XF23 L24 VM  CK  Q23 VDD VSS saff
XF24 L25 VM  CK  Q24 VDD VSS saff
XF25 L26 VM  CK  Q25 VDD VSS saff
XF26 L27 VM  CK  Q26 VDD VSS saff
XF27 L28 VM  CK  Q27 VDD VSS saff
XF28 L29 VM  CK  Q28 VDD VSS saff
XF29 L30 VM  CK  Q29 VDD VSS saff
XF30 L31 VM  CK  Q30 VDD VSS saff
XF31 L32 VM  CK  Q31 VDD VSS saff
.ends tdc
