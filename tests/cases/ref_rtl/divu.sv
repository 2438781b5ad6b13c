// Unsigned divider for the calibration, done serially: a 40-bit numerator by a 24-bit denominator to a
// 16-bit quotient (truncated; the caller adds half the denominator to round), restoring division four
// quotient bits a REFB cycle (four 25-bit compare-and-subtract stages in a cycle, well inside 4 ns).
// start loads the operands; done rises with the result four cycles later. ovf: the quotient would not
// fit 16 bits (numerator >= denominator * 65536) or the denominator is 0; the quotient then reads 65535.
module divu (
  input  logic        clk,     // REFB
  input  logic        rstn,    // asynchronous reset
  input  logic        start,
  input  logic [39:0] num,
  input  logic [23:0] den,
  output logic        busy,
  output logic        done,    // one cycle: quo and ovf valid (they hold until the next start)
  output logic [15:0] quo,
  output logic        ovf
);
  logic [24:0] r;              // partial remainder, below den before each shift
  logic [15:0] n;              // numerator bits still to bring down
  logic [2:0]  cnt;
  logic [23:0] d;

  logic [24:0] r_n;
  logic [15:0] n_n, q_n;
  always_comb begin
    r_n = r;
    n_n = n;
    q_n = quo;
    for (int k = 0; k < 4; k++) begin
      r_n = {r_n[23:0], n_n[15]};
      n_n = {n_n[14:0], 1'b0};
      if (r_n >= {1'b0, d}) begin
        r_n = r_n - {1'b0, d};
        q_n = {q_n[14:0], 1'b1};
      end else
        q_n = {q_n[14:0], 1'b0};
    end
  end

  always_ff @(posedge clk or negedge rstn)
    if (!rstn) begin
      r <= '0; n <= '0; cnt <= '0; d <= '0; quo <= '0; ovf <= 1'b0; busy <= 1'b0; done <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        d <= den;
        r <= {1'b0, num[39:16]};
        n <= num[15:0];
        quo <= '0;
        if (den == 24'd0 || num[39:16] >= den) begin
          ovf  <= 1'b1;
          quo  <= 16'hFFFF;
          busy <= 1'b0;
          done <= 1'b1;
        end else begin
          ovf  <= 1'b0;
          cnt  <= 3'd4;
          busy <= 1'b1;
        end
      end else if (busy) begin
        r   <= r_n;
        n   <= n_n;
        quo <= q_n;
        cnt <= cnt - 3'd1;
        if (cnt == 3'd1) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
endmodule
