// Dual-path control, the technique of this design: the limiter on the proportional path and the
// three-level quantizer on the integral path share the boundary +-15 (design review R4).
//   P  = clamp(yi, -15, +15) + 15        (0..30 on five bits: never 31, never wrapping)
//   q  = +1 where yi >= 15, -1 where yi <= -15, else 0
//   I <= clamp(I + q, 0, 127)            (7-bit integral code)
//   gb = the step I actually took (q, or 0 where I is clamped): the filter gives back gb * KI_KP
// Registered on REFB's rising edge. The sequencer chooses what the codes do (mode):
//   HOLD    both codes keep their values
//   LOAD    P <= p_ld, I <= i_ld (preset, band search, acquisition gear, calibration)
//   FILTER  the update above; I also moves by the band hand-over's step (rtl/seq.sv), in the same edge and
//           without give-back: the integrator keeps the frequency.
// The sequencer makes the hand-over's test on I + gb (rtl/seq.sv).
//
// Timing (the logic's timing, docs/design-notes.md): q (this block's copy of the quantizer's tests) and
// the limited code p_f come from the filter (rtl/dlf.sv), late in the cycle. Everything that depends on
// I alone is formed for each of the three steps gb may take (I - 1, I, I + 1, and for each the hand-over's
// landing code, whose test the sequencer makes for each step: hup, hdn), and q chooses among them at the
// end with the step it gives (gb = q except at the end q points to). The hand-over's corrections (hoa:
// their cycles, known from registers) take C, the sequencer's last result, as the one-hot of its
// magnitude from each sign's thermometer of tests: clamp(I + gb + C) is chosen among the values formed
// from I, by |C|, then the sign, then q, and the code registers take it last of all. Each candidate is
// the value the single expression clamp(I + gb + step, 0, 127) takes in its case.
module dualpath (
  input  logic               clk,      // REFB
  input  logic               rstn,     // asynchronous reset: mid-scale
  input  logic [1:0]         mode,     // 0 HOLD, 1 LOAD, 2 FILTER
  input  logic [4:0]         p_ld,     // P to load (0..30)
  input  logic [6:0]         i_ld,     // I to load
  input  logic               qp,       // quantizer output this cycle (rtl/dlf.sv, this block's copy):
  input  logic               qm,       // q = +1, q = -1
  input  logic [4:0]         p_f,      // limited code clamp(yi, -15, 15) + 15 (rtl/dlf.sv)
  input  logic [2:0]         hup,      // a hand-over up at gb = -1, 0, +1 (bit gb + 1): I - kb
  input  logic [2:0]         hdn,      // a hand-over down at gb = -1, 0, +1 (where no hand-over up): I + kb
  input  logic [6:0]         kb,       // the hand-over's step, I codes
  input  logic               hoa,      // this update takes the hand-over's correction C: I + gb + C
  input  logic               ho_neg,   // C < 0
  input  logic [15:1]        ho_pos,   // |C| (0..15) as a thermometer where C >= 0 ...
  input  logic [15:1]        ho_ngt,   // ... and where C < 0 (rtl/seq.sv: the tests of each sign)
  output logic [4:0]         p_q,      // proportional code
  output logic [6:0]         i_q,      // integral code
  output logic [4:0]         p_d,      // the codes after this edge
  output logic [6:0]         i_d,
  output logic               cor,      // i_d is the correction's update i_cor (else i_dx): the correction
  output logic [6:0]         i_cor,    // arrives last, so it is chosen last (here and for the code
  output logic [6:0]         i_dx      // register of rtl/adpll_logic.sv)
);
  localparam logic [1:0] M_LOAD = 2'd1, M_FILTER = 2'd2;   // 0 (and 3): HOLD

  function automatic logic [6:0] clamp_i(input logic signed [8:0] v);
    if (v < 9'sd0)        return 7'd0;
    else if (v > 9'sd127) return 7'd127;
    else                  return 7'(v);
  endfunction

  // the three steps' codes and their hand-over landings, from the registers
  logic [6:0] i_h [3];       // after the hand-over's step, where one comes
  always_comb
    for (int g = 0; g < 3; g++) begin
      logic signed [8:0] base;
      base   = $signed({2'b00, i_q}) + 9'(g - 1);
      if (hup[g])      i_h[g] = clamp_i(base - $signed({2'b00, kb}));
      else if (hdn[g]) i_h[g] = clamp_i(base + $signed({2'b00, kb}));
      else             i_h[g] = 7'(base);
    end

  // the correction's update clamp(I + t), t = gb + C (-16..16), chosen one-hot among the 33 values formed
  // from I: C one-hot from its thermometer and sign, then shifted by gb
  always_comb begin
    logic [16:0] tp, tn;
    logic [15:0] mp, mn;      // |C| = m one-hot, from each sign's thermometer
    logic [6:0]  cp, cn;
    logic [6:0]  cor_g [3];
    tp = {1'b0, ho_pos, 1'b1};
    tn = {1'b0, ho_ngt, 1'b1};
    for (int m = 0; m < 16; m++) begin
      mp[m] = tp[m] & !tp[m + 1];
      mn[m] = tn[m] & !tn[m + 1];
    end
    // for each step gb = g - 1: clamp(I + gb + C) for each sign, |C|'s one-hot choosing; then the sign,
    // then q (with the ends) chooses
    for (int g = 0; g < 3; g++) begin
      cp = '0;
      cn = '0;
      for (int m = 0; m < 16; m++) begin
        cp = cp | ({7{mp[m]}} & clamp_i($signed({2'b00, i_q}) + 9'(g - 1) + 9'(m)));
        cn = cn | ({7{mn[m]}} & clamp_i($signed({2'b00, i_q}) + 9'(g - 1) - 9'(m)));
      end
      cor_g[g] = ho_neg ? cn : cp;
    end
    if (qp)      i_cor = (i_q != 7'd127) ? cor_g[2] : cor_g[1];
    else if (qm) i_cor = (i_q != 7'd0) ? cor_g[0] : cor_g[1];
    else         i_cor = cor_g[1];
  end

  logic [6:0]        i_f;    // I after a FILTER update
  always_comb begin
    // (the same choice, made with q: gb = q except at the end q points to)
    if (qp)
      i_f = (i_q != 7'd127) ? i_h[2] : i_h[1];
    else if (qm)
      i_f = (i_q != 7'd0) ? i_h[0] : i_h[1];
    else
      i_f = i_h[1];
  end

  always_comb begin
    case (mode)
      M_LOAD:   begin p_d = p_ld; i_dx = i_ld; end
      M_FILTER: begin p_d = p_f;  i_dx = i_f;  end
      default:  begin p_d = p_q;  i_dx = i_q;  end
    endcase
    cor = hoa && (mode == M_FILTER);
    i_d = cor ? i_cor : i_dx;
  end

  always_ff @(posedge clk or negedge rstn)
    if (!rstn) begin
      p_q <= 5'd15;
      i_q <= 7'd64;
    end else begin
      p_q <= p_d;
      i_q <= i_d;
    end
endmodule
