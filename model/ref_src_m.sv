// The reference source of the model: 250 MHz, 50 % duty, edges at exact times on the source's own grid.
//
//   rising edge k:  t_k = k * T_REF + phase_ps + mod_amp_ps * sin(2 pi mod_f_mhz (k * T_REF - mod_t0_ps)) + j_k
//   falling edge:   t_k + T_REF / 2
//
// j_k is a white jitter of jit_rms_ps (Gaussian, from a fixed seed; 0 unless a case sets it): a dither
// for the response measurement, so that the TDC's quantization acts on a loop that moves as the circuit's
// noise moves it, not as a noiseless limit cycle.
//
// A case steps the phase (phase_ps), sets the start phase (phase_ps before en rises), modulates it by a
// sine (mod_amp_ps, mod_f_mhz; the sine's zero at mod_t0_ps), stops it (en = 0: REF_IN stays low after
// the pulse under way) and restarts it (en = 1: the next slot of the grid not yet past). A change of any
// input retimes the rising edge being waited for, and one retimed into the past is made at once; an edge
// that the grid moved past during the pulse before it (a step back by more than half a period) is not
// made, so every high and low time stays positive.
// Reference faults (design review R25), on command: each step of skip_n leaves out the next pulse on the
// grid (REF_IN stays low through that slot: a missing pulse); each step of runt_n adds one pulse of
// runt_ps after the next pulse's fall, starting a quarter period after it (the middle of the low half:
// a runt, an extra edge pair).
//   missing: no rising edge at t_k (k the next slot);  runt: rising at t_k + T_REF / 2 + T_REF / 4, falling
//   runt_ps later
`timescale 1ps / 1fs
module ref_src_m (
  input  logic en,
  input  real  phase_ps,
  input  real  mod_amp_ps,
  input  real  mod_f_mhz,
  input  real  mod_t0_ps,
  input  real  jit_rms_ps,
  input  int   skip_n,       // pulses to leave out, counted since time 0
  input  int   runt_n,       // runts to add, counted since time 0
  input  real  runt_ps,      // a runt's width
  output logic ref_in
);
  import model_pkg::T_REF_PS;

  longint k;            // index of the next rising edge on the grid
  real    t_rise;
  logic   fired;
  real    jit;          // edge k's jitter draw, in units of jit_rms_ps
  longint unsigned rs;  // xorshift64* state, fixed seed
  int     skipped, runts; // faults made so far

  function automatic real urand();           // uniform in (0, 1]
    rs ^= rs >> 12;
    rs ^= rs << 25;
    rs ^= rs >> 27;
    return (real'((rs * 64'd2685821657736338717) >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  function automatic real grand();           // standard normal (Box-Muller)
    real u1, u2;
    u1 = urand();
    u2 = urand();
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
  endfunction

  function automatic real edge_time(longint idx);
    real t_nom, m;
    t_nom = real'(idx) * T_REF_PS;
    m = (mod_f_mhz > 0.0) ? mod_amp_ps * $sin(2.0 * 3.14159265358979 * mod_f_mhz * 1e-6 * (t_nom - mod_t0_ps))
                          : 0.0;
    return t_nom + phase_ps + m + jit_rms_ps * jit;
  endfunction

  // a change of any input wakes the wait for the next edge
  event retime;
  always @(en or phase_ps or mod_amp_ps or mod_f_mhz or mod_t0_ps or jit_rms_ps) -> retime;

  initial begin
    ref_in = 1'b0;
    k = 0;
    skipped = 0;
    runts = 0;
    rs = 64'h9E3779B97F4A7C15;
    jit = grand();
    forever begin
      if (!en) begin
        wait (en);
        // restart on the next slot of the grid not yet past
        k = longint'($ceil(($realtime - phase_ps) / T_REF_PS));
      end
      // an edge that the grid has moved past before its wait began is not made
      while (edge_time(k) <= $realtime) begin
        k++;
        jit = grand();
      end
      // wait for the edge; a change of the inputs retimes it, and one retimed into the past is made now
      fired = 1'b0;
      while (!fired && en) begin
        t_rise = edge_time(k);
        if (t_rise <= $realtime) fired = 1'b1;
        else begin
          fork
            #(t_rise - $realtime);
            @(retime);
          join_any
          disable fork;
          if (en && edge_time(k) <= $realtime + 1e-3) fired = 1'b1;
        end
      end
      if (!fired) continue;
      if (skip_n > skipped) begin
        skipped++;                                   // this slot's pulse left out
        k++;
        jit = grand();
        continue;
      end
      ref_in = 1'b1;
      #(T_REF_PS / 2.0);
      ref_in = 1'b0;
      k++;
      jit = grand();
      if (runt_n > runts && en) begin
        runts++;
        #(T_REF_PS / 4.0);
        ref_in = 1'b1;
        #(runt_ps);
        ref_in = 1'b0;
      end
    end
  end
endmodule
