// The loop's logic, first cut: TDC decoder, edge-count extension, filter, limiter, quantizer and
// integral code, with the preset path. Clock REFB (rising edge); the TDC word and the DIVR count are
// stable from DIVR's edge, half a reference period before it in lock, and feed the filter
// combinationally, so the new codes register on REFB: half a cycle of latency.
//
// Reset: RSTN is asserted asynchronously and released through two flops on REFB. While the logic is
// held (run = 0) the code registers load, on every REFB edge, the preset inputs when PRESET = 1, else
// mid-scale (BAND 32, I 64, P 15, s 0), and the outputs show those values directly, so the codes are
// known from the start. The loop closes at once: the first filter update is at the first REFB edge
// after run rises (the third REFB rising edge after RSTN rises), from the preset state (counts equal,
// integrator preset).
// The sequencer, band search, calibration, lock detection and registers come later: BAND stays as
// loaded and CAL is 0.
module adpll_core #(
  parameter real A     = 1.35,    // proportional gain, P codes per TDC code
  parameter real B     = 0.0169,  // integral gain, P codes per TDC code per cycle
  parameter real KI_KP = 7.04,     // one integral code in P codes (give-back)
  parameter real S_LIM = 32.0     // integrator limit, P codes
) (
  input  logic               refb,       // logic clock (REF inverted)
  input  logic               divr,       // retimed divider output
  input  logic               rstn,       // reset, active low
  input  logic               preset,     // 1: start from the preset codes
  input  logic [31:0]        q_tdc,      // TDC thermometer
  input  logic [5:0]         band_pre,   // preset BAND
  input  logic [6:0]         i_pre,      // preset I
  input  logic [4:0]         p_pre,      // preset P (0..30; 31 is taken as 30)
  input  logic signed [15:0] s_pre,      // preset integrator, P codes with 8 fraction bits
  input  logic [3:0]         nsel,       // divider select, passed through a register
  output logic [5:0]         band,
  output logic [6:0]         icode,
  output logic [4:0]         pcode,
  output logic [3:0]         nsel_q,
  output logic               cal,
  output logic signed [6:0]  e_q,        // error the filter used at the last update
  output logic signed [1:0]  q_q,        // quantizer output at the last update
  output logic               sat_q       // e was saturated at the last update
);
  // ---- reset release on REFB ----
  logic rst_s1, run;
  always_ff @(posedge refb or negedge rstn)
    if (!rstn) {run, rst_s1} <= 2'b00;
    else       {run, rst_s1} <= {rst_s1, 1'b1};

  // ---- initial codes: preset or mid-scale ----
  logic [5:0]         band_init;
  logic [6:0]         i_init;
  logic [4:0]         p_init;
  logic signed [19:0] s_init;
  always_comb begin
    if (preset) begin
      band_init = band_pre;
      i_init    = i_pre;
      p_init    = (p_pre > 5'd30) ? 5'd30 : p_pre;
      s_init    = {s_pre, 4'b0000};            // 8 to 12 fraction bits
    end else begin
      band_init = 6'd32;
      i_init    = 7'd64;
      p_init    = 5'd15;
      s_init    = '0;
    end
  end

  // ---- phase error ----
  logic signed [6:0] e_line, e;
  logic              sat_line, sat;
  logic [1:0]        dir;

  tdc_decode u_dec (.q(q_tdc), .e(e_line), .sat_line(sat_line));
  edge_ext   u_ext (.refb(refb), .divr(divr), .run(run), .dir(dir));

  always_comb begin
    case (dir)
      2'b01:   begin e = 7'sd16;  sat = 1'b1;     end   // REF's count leads: DIVR late
      2'b11:   begin e = -7'sd16; sat = 1'b1;     end   // DIVR's count leads: DIVR early
      default: begin e = e_line;  sat = sat_line; end
    endcase
  end

  // ---- filter and dual path ----
  logic signed [11:0] yi;
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [19:0] s_q;                     // integrator, read by the RTL test
  /* verilator lint_on UNUSEDSIGNAL */
  logic signed [1:0]  q, gb;
  logic [4:0]         p_q;
  logic [6:0]         i_q;

  dlf #(.A(A), .B(B), .KI_KP(KI_KP), .S_LIM(S_LIM)) u_dlf (
    .clk(refb), .run(run), .s_init(s_init), .e(e), .gb(gb), .yi(yi), .s_q(s_q));
  dualpath u_dp (
    .clk(refb), .run(run), .p_init(p_init), .i_init(i_init), .yi(yi),
    .p_q(p_q), .i_q(i_q), .q(q), .gb(gb));

  // ---- output registers ----
  logic [5:0]        band_r;
  logic [3:0]        nsel_r;
  logic signed [6:0] e_r;
  logic signed [1:0] q_r;
  logic              sat_r;
  always_ff @(posedge refb) begin
    nsel_r <= nsel;
    if (!run) begin
      band_r <= band_init;
      e_r    <= '0;
      q_r    <= '0;
      sat_r  <= 1'b0;
    end else begin
      e_r    <= e;
      q_r    <= q;
      sat_r  <= sat;
    end
  end

  // While held, the outputs show the initial codes directly, so they are known before the first REFB
  // edge; RSTN itself is in the select, as a reset flop is level-sensitive at power-up.
  logic live;
  assign live = run & rstn;
  always_comb begin
    band   = live ? band_r : band_init;
    icode  = live ? i_q    : i_init;
    pcode  = live ? p_q    : p_init;
    nsel_q = live ? nsel_r : nsel;
    e_q    = live ? e_r    : 7'sd0;
    q_q    = live ? q_r    : 2'sd0;
    sat_q  = live ? sat_r  : 1'b0;
    cal    = 1'b0;
  end
endmodule
