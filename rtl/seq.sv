// Sequencer: the loop's states, the band register, what the code registers do each edge, the acquisition
// gear, lock detection, loss of lock and the band hand-over (architecture section 5).
//
//   IDLE   (0) EN = 0: the codes load, every edge, the PRESET register's codes (CTRL.PRESET = 1) or
//              mid-scale (BAND 32, I 64, P 15), the integrator its preset or 0; the edge counts are held
//              equal. EN = 1 leaves IDLE at the next edge: to TRACK with PRESET (the warm start: codes,
//              integrator and gains loaded at that edge, the first filter update at the edge after, the
//              warm start's timing of rtl/adpll_logic.sv), else to SEARCH.
//   SEARCH (1) band search (rtl/band_search.sv) with I = 64, P = 15; then ACQ on the band found.
//   ACQ    (2) acquisition with the gains in use (the registers' before calibration): while Q's
//              synchronised flags (rtl/acq_sync.sv) show the error saturated, the gear: P at +-15, I one
//              step a cycle toward the error, the integrator frozen, with the turns below; once they show
//              REF's edge inside the line, the linear loop on the combinational word, its integral gain b
//              eight times (rtl/adpll_logic.sv: the frequency the gear leaves a code or two off is taken
//              into s in tens of cycles, not the hundred of the tracking loop's zero at a tenth of its
//              bandwidth). After 16 quiet cycles (flags and word inside the line, |e| <= 4, q = 0) the DCO
//              is within the proportional span: to CAL the first time (unless GAIN_OVR), else to TRACK.
//              Back to SEARCH when the gear pushes I against an end for 64 cycles (the phase a PFD-like
//              detector holds, up to a reference period, takes that long to come back at the end's
//              frequency where band search left the right code 32 I codes from 64: ff, N = 20) or acquisition takes
//              over 1024 cycles (4 us): the band is wrong.
//   CAL    (3) gain calibration (rtl/cal.sv), the loop open; then ACQ from the codes it started on (the
//              phase is lost while the DCO runs on its own, the frequency is not).
//   TRACK  (4) the linear loop. LOCK after 32 consecutive cycles with |e| <= 2 and q = 0. Loss of lock only
//              after 8 consecutive saturated cycles: with LOCK high, LOCK falls and the sequencer returns to
//              ACQ on the band and codes it has (design review R25: the first landing went to SEARCH, about
//              2 us without lock; band search follows only where acquisition fails, ACQ's own exits);
//              before LOCK first rises, a cold start returns to ACQ, while a warm start (PRESET) keeps the
//              linear loop, which is how the benches drive it through saturation. An acquisition entered
//              from TRACK (reacq) ends in TRACK, never in CAL: the gains in use stay (a warm start's too).
//              In TRACK with LOCK high a slipped or extra reference edge reads the word and holds lock
//              (rtl/edge_ext.sv, slip; rtl/adpll_logic.sv).
// Reference lost (design review R26; rtl/ref_wdog.sv): REFB stops with REF, so nothing here runs while it
// is away; LOCK's output falls at once (gated by the watchdog's DIVR-side flag in rtl/adpll_logic.sv) and
// the codes hold. When REF returns, the flag reaches this domain through two REFB flops (ref_lost, high
// for a few cycles); the first two edges after the return run as before (a saturated update or two), and
// each edge with ref_lost high does, by state:
//   ACQ, TRACK  ACQ on the band and codes it has, the codes and the integrator held, the edge counts held
//               equal (they restart when ref_lost falls: DIVR counted on alone for as long as REF was away),
//               LOCK low, the acquisition's counts and gear started afresh; reacq kept from TRACK.
//   SEARCH      band search again from its first trial: the window under way counted DIVR's edges over a
//               reference period stretched by the stop, too many, so its decision is wrong.
//   CAL         ACQ on the codes calibration started from, calibration to run again after it (cal_tried
//               cleared): the drift blocks measure the DCO's phase from word to word, REF-clocked, and a
//               stop puts an unknown phase into one interval.
//   IDLE        nothing (REF_LOST is still set: rtl/regs.sv).
// EN = 0 returns to IDLE from any state.
//
// Band hand-over (design review R8), in TRACK with LOCK high only: when an update takes I to 112 or
// above (below band 63), BAND steps up by one and I down by the up step kb_up in the same edge; at 16 or
// below (above band 0), BAND down and I up by the down step kb_dn (kb_use shows the step of the
// direction I is nearer: kb_up where I >= 64). The integrator is untouched and gives nothing back, so
// the frequency is kept to the step's error in I codes; two corrections of I follow, 3 and 11 updates
// later (one or two later where the error jumps in the first window), from the error's slope (below,
// "hand-over's residual", design review R24), and each direction's step keeps them for the next crossing. LOCK stays. Both steps restart from KB_I (the register's or the calibration's)
// whenever it changes. Hysteresis: I lands the step inside the threshold it passed (85 or 43 with 27),
// and a hand-over is followed by 16 cycles without another.
// None in acquisition: band search leaves the right frequency within half a band step of I = 64 (14 to
// 33 I codes at the corners' ends), well inside 16..112, so acquisition never needs one; but the gear
// slews I far (up to about 50 codes at ff, N = 16, to pull in 1.6 ns of phase) and the linear loop that
// takes over where the phase crosses the line could push I past a threshold, where a hand-over with the
// band step in use before calibration (the register's 27 against 66 measured at ff, N = 16) jumps the
// frequency by some 70 MHz and sets the gear's codes, kept in the old band's terms, wrong (the logic's
// design failures, model: ff, N = 26, start phase 0.5 ran the gear to band search again and a false
// equilibrium; ff, N = 16, start phases 0.29, 0.33, 0.83 ran I to 0 in the next band up and back to band
// search, 4.6 us).
module seq (
  input  logic               clk,        // REFB
  input  logic               rstn,       // asynchronous reset: IDLE
  // registers
  input  logic               en,
  input  logic               preset,
  input  logic               gain_ovr,
  input  logic [5:0]         init_band,  // codes shown and loaded in IDLE
  input  logic [6:0]         init_i,
  input  logic [4:0]         init_p,
  input  logic signed [23:0] init_s,     // integrator preset, 16 fraction bits
  input  logic [6:0]         kb_base,    // band step in I codes, from the register or the calibration
  input  logic [19:0]        a10_g,      // gains in use: 10 a (a with 12 fraction bits), K_I/K_P (12)
  input  logic [15:0]        kikp_g,
  output logic [6:0]         kb_use,     // band step in I codes for the next hand-over (its direction's)
  // error
  input  logic signed [6:0]  e,          // combinational error (decoder and count extension)
  input  logic [2:0]         ha,         // the same error as the code c = e + 16, the word's, in parts
  input  logic [7:0]         la,         // (rtl/tdc_decode.sv, rtl/lin_sel.sv)
  input  logic [2:0]         hb,
  input  logic [7:0]         lb,
  input  logic               frc,        // the reading is forced to an end, c = 32 (frc_hi) or 0
  input  logic               frc_hi,
  input  logic               sat,        // e saturated
  input  logic               f_valid,    // synchronised flags (rtl/acq_sync.sv)
  input  logic               f_sat,
  input  logic               f_late,
  // the codes' state
  input  logic [6:0]         i_q,
  input  logic [4:0]         p_q,
  input  logic signed [1:0]  q,
  input  logic               qp,         // q = +1, q = -1 (rtl/dlf.sv; one copy of the quantizer's tests)
  input  logic               qm,
  // band search
  input  logic [5:0]         srch_band,
  input  logic               srch_done,
  output logic               srch_start,
  // calibration
  input  logic [5:0]         cal_band,
  input  logic [6:0]         cal_i,
  input  logic [4:0]         cal_p,
  input  logic               cal_done,
  input  logic               cal_ok,
  input  logic [5:0]         cal_b0,     // the codes calibration started from (rtl/cal.sv)
  input  logic [6:0]         cal_i0,
  input  logic [4:0]         cal_p0,
  output logic               cal_start,
  // reference watchdog (rtl/ref_wdog.sv)
  input  logic               ref_lost,   // its flag through two REFB flops
  output logic               slip_en,    // TRACK with LOCK high: a count difference of one is a slip (R25)
  // controls
  output logic [2:0]         state,
  output logic [2:0]         state_n,    // state and band_q after this edge
  output logic [5:0]         band_n,
  output logic [5:0]         band_q,
  output logic [1:0]         dp_mode,    // rtl/dualpath.sv: 0 HOLD, 1 LOAD, 2 FILTER
  output logic [4:0]         p_ld,
  output logic [6:0]         i_ld,
  output logic [2:0]         hup,        // rtl/dualpath.sv: a hand-over up, down at gb = -1, 0, +1 (bit gb + 1)
  output logic [2:0]         hdn,
  output logic               hoa,        // this update takes the hand-over's correction C
  output logic               ho_neg,     // C < 0
  output logic [15:1]        ho_pos,     // the tests r M >= T_j, r M <= -T_j: |C| as a thermometer where
  output logic [15:1]        ho_ngt,     // C >= 0 and where C < 0
  output logic               s_load,
  output logic               s_hold,
  output logic signed [23:0] s_ld,
  output logic               ext_run,    // edge counts running (ACQ, TRACK)
  output logic               lock,
  output logic               cal_fail,
  output logic               use_cal_n,  // the calibrated gains are in use after this edge (unless GAIN_OVR)
  output logic signed [6:0]  e_q,
  output logic signed [1:0]  q_q,
  output logic               sat_q
);
  localparam logic [2:0] S_IDLE = 3'd0, S_SEARCH = 3'd1, S_ACQ = 3'd2, S_CAL = 3'd3, S_TRACK = 3'd4;
  localparam logic [1:0] M_HOLD = 2'd0, M_LOAD = 2'd1, M_FILTER = 2'd2;

  logic        warm;          // entered TRACK by PRESET and LOCK has not risen since
  logic        cal_tried;     // calibration has run since the last IDLE
  logic [5:0]  quiet_cnt;     // lock detector: consecutive quiet cycles (TRACK), settled cycles (ACQ)
  logic [3:0]  sat_cnt;       // consecutive saturated cycles (TRACK)
  logic [9:0]  acq_cnt;       // cycles in ACQ
  logic [3:0]  ho_hold;       // cycles before another hand-over may come
  logic        acq_dir;       // direction of the last saturated error in ACQ (1: late)
  logic        acq_dir_v;     // a saturated error seen since entering ACQ
  logic [1:0]  gshift;        // the gear's rate: an I step every 1, 2, 4 cycles (gshift 0, 1, 2)
  logic [2:0]  gph;           // cycles since the gear's last I step
  logic [1:0]  plan;          // the gear's path after a turn: 0 none, 1 out to i_far, 2 back to i_tgt
  logic [6:0]  i_far, i_tgt;  // the path's far code and its end (R)
  logic [6:0]  i_rev;         // I at the last turn
  logic [6:0]  i_ent;         // I at the entry to acquisition
  logic        first_turn;    // no turn yet since the entry to acquisition
  logic        leg_end;       // the first leg ran I to an end
  logic [5:0]  end_cnt;       // cycles of the gear pushing I at an end (ACQ): 64 make the band wrong
  logic        use_cal;       // the calibrated gains are in use (unless GAIN_OVR)
  logic        reacq;         // this acquisition was entered from TRACK: it ends in TRACK, not CAL

  // ---- hand-over test on this edge's filter update ----
  // Timing: I + gb is late (gb follows the quantizer), so the test is made for each step gb may take,
  // from the registers (rtl/dualpath.sv takes the same tests for I's update), and the quantizer's
  // value chooses, with the step it gives: gb = q except at the end q points to. The test of the step
  // gb takes is the test of I + gb.
  logic ho_up, ho_dn, ho_en;
  logic [1:0] g_p, g_m;       // the step index (gb + 1) for q = +1, -1: 1 (no step) at the end
  always_comb begin
    g_p = (i_q != 7'd127) ? 2'd2 : 2'd1;
    g_m = (i_q != 7'd0) ? 2'd0 : 2'd1;
  end
  logic [2:0] up_g, dn_g;
  always_comb
    for (int g = 0; g < 3; g++) begin
      logic [7:0] ig;
      ig      = {1'b0, i_q} + 8'(g) - 8'd1;
      up_g[g] = (ig >= 8'd112) && (band_q != 6'd63) && (ho_hold == 4'd0);
      dn_g[g] = (ig <= 8'd16) && (band_q != 6'd0) && (ho_hold == 4'd0);
    end
  always_comb begin
    ho_up = qp ? up_g[g_p] : qm ? up_g[g_m] : up_g[1];
    ho_dn = qp ? dn_g[g_p] : qm ? dn_g[g_m] : dn_g[1];
  end

  // ---- gear ----
  // I steps at most one code a cycle (architecture section 5; second review, case 4), P at the limiter's
  // end on the side I steps to. While the saturated error keeps its sign, I steps toward it. Where the
  // sign turns (the phase has crossed the line with the frequency overshot by as much as the gear slewed
  // it), the gear plans its way back at one code a cycle: R is the code of the right frequency, at the
  // first turn the code it entered acquisition with (the frequency band search or calibration left: the
  // gear only slewed it to move the phase), at later turns halfway between the codes of this turn and
  // the last (the phase's path between two turns is symmetric about the point where its velocity is
  // zero). From the turn's code T, D = R - T away, the time-optimal path for a double integrator at one
  // code a cycle goes on past R by D / sqrt(2) (about 0.70 D), then back to R: the phase, at the line at
  // the turn, runs out D^2 / 2 code-cycles and back, and ends at the line with the frequency right, in
  // 2.4 D cycles. P follows I's direction along the path. The flags' turns are not read on the path; the
  // linear loop takes over whenever they show REF's edge inside the line. After a path the gear resumes
  // at half its rate (an I step every 2, then 4 cycles), so that the legs left by the plan's errors (R
  // off by the band search's resolution, the flags' two cycles) shrink instead of ringing: a plain
  // one-step gear is a bang-bang loop whose flops' delay outweighs P's damping (the tt model's
  // acquisitions rang for 300 and 420 cycles: the logic's design failure, model run of the cold start at
  // N = 26). The first landing jumped I back to R (and to a mirror code 2 T - I as a brake) in one edge:
  // with a wrong flag (Q caught changing at REFB's edge) that moved I by up to 126 codes (logic bench,
  // case qedge, ss and ff); here a wrong flag costs a detour at one code a cycle.
  logic [6:0] i_gear, i_r, i_far_n, i_aim;
  logic       gear_end;       // the gear would push I past an end
  logic       gear_turn;      // the saturated error's sign turned
  logic       gear_slow;      // no I step this cycle: the gear's rate halves after each path
  logic       g_up;           // the gear's direction this cycle (P at 30 when up, 0 when down)
  logic signed [8:0] g_d, g_f, g_far;
  always_comb begin
    gear_end  = f_late ? (i_q == 7'd127) : (i_q == 7'd0);
    gear_turn = acq_dir_v && (f_late != acq_dir) && (plan == 2'd0);
    gear_slow = (gshift == 2'd1 && gph < 3'd1) || (gshift >= 2'd2 && gph < 3'd3);
    i_r       = (first_turn && !leg_end) ? i_ent
              : 7'(({1'b0, i_q} + {1'b0, first_turn ? i_ent : i_rev} + 8'd1) >> 1);
    g_d       = $signed({2'b00, i_r}) - $signed({2'b00, i_q});
    g_f       = (g_d * 9'sd45) >>> 6;                                  // 0.70 D
    g_far     = $signed({2'b00, i_r}) + g_f;
    if (g_far < 9'sd0)        i_far_n = 7'd0;
    else if (g_far > 9'sd127) i_far_n = 7'd127;
    else                      i_far_n = 7'(g_far);
    // where I is going this cycle
    if (plan == 2'd1)      i_aim = i_far;
    else if (plan == 2'd2) i_aim = i_tgt;
    else if (gear_turn)    i_aim = i_far_n;
    else                   i_aim = f_late ? 7'd127 : 7'd0;
    if (plan != 2'd0 || gear_turn) g_up = (i_aim > i_q) || (i_aim == i_q && f_late);
    else                           g_up = f_late;
    if (i_aim == i_q || (plan == 2'd0 && !gear_turn && gear_slow)) i_gear = i_q;
    else if (i_aim > i_q)                                        i_gear = i_q + 7'd1;
    else                                                         i_gear = i_q - 7'd1;
  end

  // ---- hand-over's residual ----
  // One band step in I codes does not fit every band pair (27.6 to 35 codes at tt around 6.5 GHz, 37.9 to
  // 43.9 at ff): a hand-over with one KB_I left 16 to 28 MHz, more than the proportional span, the error
  // saturated and LOCK fell (logic bench, temperature ramp; design review R8, second review case 2). So
  // each direction keeps its own step (kb_up, kb_dn, both KB_I in use until a hand-over corrects them),
  // and after each hand-over the residual is read from the error's slope over a window of M cycles: in
  // P codes a cycle, r = (a / G) de / M + mean(P - P0) + (K_I/K_P) mean(I - I0) (k_P' = G / a taps a
  // cycle a P code with the calibrated a, G = 0.10; P0 the code before the hand-over, I0 the code I
  // landed on), and I is corrected by C = round(r / (K_I/K_P)) I codes (at most +-15) in the filter's
  // update of that cycle, without give-back (the integrator keeps the frequency, as at the hand-over
  // itself). Two windows: M = 2 right after the hand-over, so that a residual of several I codes is taken
  // out before the error reaches the line's end (16 to 28 MHz leave about 2 TDC codes a cycle), then
  // M = 8 for the code or two the short window can't resolve (at ff, where the ramp's own tracking error
  // is -6 codes, one code more of residual took the error to the line's end: logic bench, ff, temp_ramp).
  // The direction's step takes both corrections in (kb_up - C or kb_dn + C) for the next crossing. LOCK
  // stays high throughout (it falls only on 8 saturated updates).
  // Design review R24 (the residual read a reference phase step as frequency):
  //  - The reference point lies on one side of the quantizer's step: P0 = P before the hand-over's update, I0
  //    = I before it, moved by the band step (I -+ kb, not I + gb -+ kb). The step gb comes with the
  //    integrator's give-back, which the sums of P - P0 see, so the sums of I - I0 must see gb too, else an
  //    exact band step reads C = -gb. The second window's I0 is the first's plus C1 (the quantizer's steps
  //    between them are in the sums, each with its give-back).
  //  - A window where the error jumps is not read as it stands. A jump is a second difference |e - (2 e' -
  //    e'')| above a threshold (e', e'': the last two updates' errors), tested on every three consecutive
  //    updates inside the window: at updates 2 and 3 for the first window, 5 to 11 for the second (its
  //    samples 3 to 11). A real residual changes the slope by about a tenth of itself a cycle (the loop's
  //    gain G = 0.10) and the error's rounding moves the second difference by at most 2 codes, while a phase
  //    step moves it by the step: the threshold is 3, with two exceptions. At update 2 it is 5, since the
  //    samples begin at the hand-over's own update and half of the residual's slope (up to about 1.6 codes a
  //    cycle) falls between them; at update 5 it is 3 + (|C1| + 3) / 4, since C1 changes the slope by up to
  //    0.29 |C1| codes a cycle, half of it between updates 4 and 5. An error at the line's end (+16 or -16)
  //    reads no jump toward the inside of the line, since the error it stands for may lie anywhere beyond: a
  //    residual that runs the error to the end is no jump, while a step that takes it there is one. The first
  //    window, on a jump, starts again from the update that jumped (once), so that C1 comes one or two
  //    updates later instead of not at all: a dropped C1 left a residual of 7 I codes (30 MHz, ss, N = 16) to
  //    the loop, whose error then saturated for 8 updates and LOCK fell (logic bench run build/ho1). A second
  //    jump in it, or one in the second window, drops that window: its C is 0 and the direction's step does
  //    not learn it. The second window then begins at C1's update, and C2 comes 8 updates after C1 (updates
  //    11 to 13 after the hand-over).
  //  - Both corrections ignore one code of the error's change over their window (the thresholds T_j are
  //    raised by 10 a, one code of e - E0): the error's rounding alone moves e - E0 by a code, which read as
  //    a slope is 10 a / (M K_I/K_P) I codes, 1.6 at ff, N = 16 (a 2.37, K_I/K_P 7.5) in the first window: on
  //    the model's exact band step that read C1 = -2 and then C2 = +2 (logic bench, ff, handover_up_n16, run
  //    build/ho1). A real residual's C1 comes out about one code short of it, and C2 takes the rest.
  //  - The first correction is capped at kb / 4 codes (6 to 16 I codes at the sets' band steps of 24 to 65
  //    codes, 28 to 53 MHz, at or above the 16 to 28 MHz that one step's spread across band pairs leaves): a
  //    jump of 3 codes or less, which the test lets through, moves C1 by 10 a 3 / (2 K_I/K_P), 2.9 I codes at
  //    tt and 4.7 at ff, N = 16, less the one code above, and no phase step moves it by the 11 to 14 codes
  //    that a 12-code step did.
  //  - A first window started again whose first two samples lie at the same end of the line (+16 or -16)
  //    reads no slope: the phase stayed beyond the line with P at its end, a frequency error beyond the
  //    loop's reach, so C1 is the cap in that direction (r M is given +-2^27, which passes every test up to
  //    the cap). Without it, a first crossing at ss, N = 16 (the model's band step 36.8 I codes against KB_I
  //    30) with a REF-late step of 8 codes at the 3rd update read C1 = -3 from the saturated samples, the
  //    error stayed at the line's end for 8 updates and LOCK fell (logic bench, ss, handover_up_n16,
  //    first_k3_p8, run build/logicbench_full).
  // Timing: the test's bounds come from registers (e', e'', C1), so only e's two comparisons are late,
  // and they gate the correction's select (hoa), which the dual path takes last; the cap sets the capped
  // tests' thresholds T_j (j > kb / 4) out of reach, and the saturated window's 2^27 joins r M's constant,
  // both from registers too.
  localparam logic [3:0] HO_A = 4'd3, HO_B = 4'd11;   // the corrections' phases (updates after the hand-over)
  logic [3:0]         ho_ph;      // the windows' phase: updates since the hand-over, less a restart's (0: none)
  logic signed [7:0]  ho_ca;      // the first correction (formed from the registers below)
  logic               ho_wup;     // the hand-over under way went up
  logic signed [6:0]  ho_e0;      // error at the window's start
  logic [4:0]         ho_p0;      // P before the hand-over
  logic [6:0]         ho_i0;      // I it landed on (formed from the registers below)
  logic signed [9:0]  ho_ps;      // sum of P - P0 over the window
  logic signed [9:0]  ho_is;      // sum of I - I0 over the window
  logic [6:0]         kb_up, kb_dn, kb_seen;   // kb_up, kb_dn formed from the registers below
  // Timing: the corrections C (late: they follow the error of their cycle) only feed registers that the
  // next cycles read, so the registers keep C itself, as |C| and its sign, with what it is to be added
  // to, and the values the first landing registered (ho_ca = C, ho_i0 = I + gb + C, kb_up - ho_ca - C,
  // kb_dn + ho_ca + C) are formed after the edge from them: the same value in every cycle.
  logic [4:0]         ca_m;       // ho_ca = +-ca_m
  logic               ca_n;
  logic [6:0]         i0_r;       // ho_i0 = i0_r, or i0_r + C where i0_p
  logic               i0_p;
  logic [6:0]         kbu_r, kbd_r;   // kb_up = kbu_r, or kbu_r - C where kb_pu; kb_dn = kbd_r (+ C, kb_pd)
  logic               kb_pu, kb_pd;
  logic [4:0]         pc_m;       // that C: |C| and its sign (i0 and kb pending)
  logic               pc_n;
  logic [4:0]         kc_m;
  logic               kc_n;
  logic signed [6:0]  ho_ep1, ho_ep2;   // the errors of the last two updates
  logic               ho_tnt;     // the second window has seen a jump
  logic               ho_rst;     // the first window has started again
  logic               ho_jmp;     // this update's error jumps (second difference beyond the threshold)
  logic               ho_drop;    // this update's correction is dropped
  logic [4:0]         ho_cap;     // the first correction's cap, kb / 4
  logic signed [8:0]  jb_hi, jb_lo;   // the error's bounds without a jump (from registers)
  logic               ho_fp, ho_fn;   // the first window, started again, saturated at +16 or -16: C1 = +-cap
  always_comb begin
    ho_fp = (ho_ph == HO_A) && ho_rst && (ho_e0 == 7'sd16) && (ho_ep1 == 7'sd16);
    ho_fn = (ho_ph == HO_A) && ho_rst && (ho_e0 == -7'sd16) && (ho_ep1 == -7'sd16);
  end
  always_comb begin
    logic signed [8:0] ex, thr;
    ex = 9'(2 * $signed(ho_ep1)) - 9'(ho_ep2);
    thr = 9'sd3;
    if (ho_ph == 4'd2) thr = 9'sd5;
    if (ho_ph == 4'd5) thr = 9'sd3 + 9'($unsigned(5'(ca_m + 5'd3) >> 2));
    jb_hi  = ex + thr;
    jb_lo  = ex - thr;
    ho_cap = 5'((ho_wup ? kb_up : kb_dn) >> 2);
  end
  always_comb begin
    ho_jmp  = ($signed(9'(e)) > jb_hi && e != -7'sd16) || ($signed(9'(e)) < jb_lo && e != 7'sd16);
    ho_drop = (ho_ph == HO_A || ho_ph == HO_B) && (ho_tnt || ho_jmp);
  end
  always_comb begin
    logic signed [7:0] kc;
    kc    = kc_n ? -8'(kc_m) : 8'(kc_m);
    ho_ca = ca_n ? -8'(ca_m) : 8'(ca_m);
    ho_i0 = !i0_p ? i0_r : pc_n ? i0_r - 7'(pc_m) : i0_r + 7'(pc_m);
    kb_up = kb_pu ? 7'($signed({1'b0, kbu_r}) - kc) : kbu_r;
    kb_dn = kb_pd ? 7'($signed({1'b0, kbd_r}) + kc) : kbd_r;
  end
  logic [4:0]         ho_c;       // |C|
  // r M (12 fraction bits) is linear in the error: r M = 10 a c + K, c = e + 16, with K from the registers,
  //   K = 4096 (S_P + P - P0) + (K_I/K_P) (S_I + I - I0) - 10 a (16 + E0).
  // |C| is the last j (1..15) with |r M| >= T_j = (2j - 1) M K_I/K_P / 2 + 10 a ((j - 1/2) M K_I/K_P, M = 2
  // or 8, and one code of the error's change), 0 where none; at the first correction j <= kb / 4.
  // Timing: c arrives late, so r M is a pair selected by c from tables of the registers
  // (rtl/lin_tab.sv, rtl/lin_sel.sv), and the 30 tests r M >= T_j and r M <= -T_j, side by side, are each the sign of
  // the pair and a threshold from the registers (one carry-save row and a carry-out). |r M| < 2^27 (under
  // 2^28 with the saturated window's 2^27) and T_j < 2^23 (2^28 out of reach): 30 bits hold every sum and
  // its sign. T_j grows with j, so the tests that hold are
  // j = 1..|C| (a thermometer): |C| is their count.
  localparam int HW = 30;
  logic [HW-1:0]      ho_k0, ho_k1;   // K: the window's sums, and the error's start
  logic [3:0][HW-1:0] ho_rs, ho_ms;   // r M = ho_rs + ho_ms, four copies: the tests' fan-out split
  logic [19:0]        ho_x;           // 10 a
  logic [15:1]        ho_th;          // |C| as a thermometer: ho_th[j] = |C| >= j
  logic               ho_rneg;        // r < 0
  // K as a carry-save pair (ho_k0 + ho_k1): its products' partial products reduced by 3:2 compressors, so
  // that the tables are one adder after the registers. A1 = S_P + P - P0 and A2 = S_I + I - I0 are the
  // first landing's expressions; |A2| < 1024, so its eleven low bits carry it in two's complement.
  function automatic logic [2*HW-1:0] csa(input logic [HW-1:0] x, input logic [HW-1:0] y, input logic [HW-1:0] z);
    return {((x & y) | (x & z) | (y & z)) << 1, x ^ y ^ z};   // {carry, sum}: carry + sum = x + y + z
  endfunction
  always_comb begin
    logic [HW-1:0] a1;
    logic [31:0]   a2;
    logic [5:0]    c0;           // 16 + E0, 0..32
    logic [HW-1:0] v0 [19], v1 [13], v2 [9], v3 [6], v4 [4], v5 [3];
    ho_x = a10_g;
    a1   = HW'(32'(ho_ps + 10'($signed({1'b0, p_q}) - $signed({1'b0, ho_p0}))));
    a2   = 32'(ho_is + 10'($signed({1'b0, i_q}) - $signed({1'b0, ho_i0})));
    c0   = 6'(7'sd16 + ho_e0);
    // 4096 A1 + K_I/K_P A2 - 10 a c0: -p = ~p + 1, so the six products' and the sign's ones add 7
    v0[0] = a1 << 12;
    for (int k = 0; k < 10; k++) v0[1 + k] = a2[k] ? HW'(kikp_g) << k : '0;
    v0[11] = a2[10] ? ~(HW'(kikp_g) << 10) : '1;          // - 2^10 K_I/K_P a2[10] (+1 below)
    for (int k = 0; k < 6; k++) v0[12 + k] = c0[k] ? ~(HW'(ho_x) << k) : '1;   // - 10 a 2^k c0[k] (+1)
    v0[18] = HW'(7) + (ho_fp ? HW'(32'd1 << 27) : ho_fn ? HW'(-(32'sd1 <<< 27)) : '0);   // the saturated window
    for (int g = 0; g < 6; g++) {v1[2*g+1], v1[2*g]} = csa(v0[3*g], v0[3*g+1], v0[3*g+2]);
    v1[12] = v0[18];
    for (int g = 0; g < 4; g++) {v2[2*g+1], v2[2*g]} = csa(v1[3*g], v1[3*g+1], v1[3*g+2]);
    v2[8] = v1[12];
    for (int g = 0; g < 3; g++) {v3[2*g+1], v3[2*g]} = csa(v2[3*g], v2[3*g+1], v2[3*g+2]);
    for (int g = 0; g < 2; g++) {v4[2*g+1], v4[2*g]} = csa(v3[3*g], v3[3*g+1], v3[3*g+2]);
    {v5[1], v5[0]} = csa(v4[0], v4[1], v4[2]);
    v5[2] = v4[3];
    {ho_k1, ho_k0} = csa(v5[0], v5[1], v5[2]);
  end
  logic [4:0][HW-1:0] ho_rt;
  logic [14:0][HW-1:0] ho_mt;
  lin_tab #(.KW(HW), .XW(20)) u_hot (.k0(ho_k0), .k1(ho_k1), .x(ho_x), .r(ho_rt), .m(ho_mt));
  for (genvar g = 0; g < 4; g++) begin : g_hos
    lin_sel #(.KW(HW)) u_hos (.r(ho_rt), .m(ho_mt), .ha(ha), .la(la), .hb(hb), .lb(lb), .frc(frc), .frc_hi(frc_hi),
                              .rs(ho_rs[g]), .ms(ho_ms[g]));
  end
  // the signs: r M itself, r M - T_j, r M + T_j - 1, each one carry-save row with the threshold and the
  // carry out of the rest (rtl/carry_out.sv)
  logic [HW-1:0] ho_t [16];
  always_comb begin
    ho_t[0] = '0;
    for (int j = 1; j < 16; j++)
      ho_t[j] = (ho_ph == HO_A && 5'(j) > ho_cap) ? HW'(32'd1 << 28)   // capped: out of reach (|r M| < 2^27)
              : HW'((32'(2 * j - 1) * 32'(kikp_g)) << ((ho_ph == HO_B) ? 2 : 0)) + HW'(ho_x);   // + 10 a: one code
  end
  logic ho_cy0;
  carry_out #(.W(HW - 1)) u_hs (.a(ho_rs[1][HW-2:0]), .b(ho_ms[1][HW-2:0]), .cin(1'b0), .co(ho_cy0));
  assign ho_rneg = ho_rs[1][HW-1] ^ ho_ms[1][HW-1] ^ ho_cy0;                // r M < 0
  for (genvar t = 0; t < 30; t++) begin : g_ho
    localparam int J = 1 + t % 15;
    localparam int P = (t < 15) ? J / 8 : 2 + J / 8;                     // which copy of the pair
    logic [HW-1:0] z, sv, cv;
    logic          cy, sg;
    always_comb begin
      z  = (t < 15) ? -ho_t[J] : ho_t[J] - HW'(1);                         // r M - T_j; r M + T_j - 1
      sv = ho_rs[P] ^ ho_ms[P] ^ z;
      cv = ((ho_rs[P] & ho_ms[P]) | (ho_rs[P] & z) | (ho_ms[P] & z)) << 1;
    end
    carry_out #(.W(HW - 1)) u_c (.a(sv[HW-2:0]), .b(cv[HW-2:0]), .cin(1'b0), .co(cy));
    assign sg = sv[HW-1] ^ cv[HW-1] ^ cy;
    if (t < 15) begin : g_p
      assign ho_pos[J] = !sg;                                               // r M >= T_j
    end else begin : g_n
      assign ho_ngt[J] = sg;                                                // r M <= -T_j
    end
  end
  always_comb begin
    ho_th  = ho_rneg ? ho_ngt : ho_pos;
    ho_neg = ho_rneg;
    // count of a thermometer j = 1..15: its one-hot form (the last test that holds), then the count's bits
    begin
      logic [16:0] th;
      logic [15:0] m1;
      th = {1'b0, ho_th, 1'b1};
      for (int m = 0; m < 16; m++) m1[m] = th[m] & !th[m + 1];
      ho_c = '0;
      for (int m = 1; m < 16; m++) ho_c = ho_c | ({5{m1[m]}} & 5'(m));
    end
    // a new KB_I (register write, calibration) is in use from its edge; the directions' steps restart from it
    kb_use = (kb_seen != kb_base) ? kb_base : (i_q >= 7'd64) ? kb_up : kb_dn;
  end

  // the hand-over's reference I0 = I -+ kb_use (the landing without the quantizer's step, R24), for each
  // step's direction and chosen by q as above
  logic [6:0] i0_ho;
  always_comb begin
    logic [6:0] v [3];
    for (int g = 0; g < 3; g++)
      v[g] = 7'(i_q + 7'(up_g[g] ? -8'(kb_use) : 8'(kb_use)));   // I before the quantizer's step
    i0_ho = qp ? v[g_p] : qm ? v[g_m] : v[1];
  end

  // ---- the hand-over's step and corrections for rtl/dualpath.sv ----
  // I's update uses them in FILTER mode only, where ho_en below is TRACK with LOCK (ACQ's linear loop
  // has none; TRACK's loss of lock loads the codes): so they are formed from the registers, for each
  // step gb may take, and the dual path chooses with gb, as the expression clamp(I + gb + i_adj) would.
  logic trk_lock, ho_cor;
  always_comb begin
    trk_lock = (state == S_TRACK) && lock;
    ho_cor   = (ho_ph == HO_A) || (ho_ph == HO_B);
    hoa      = trk_lock && ho_cor && !ho_drop;
    hup      = (trk_lock && !ho_cor) ? up_g : 3'd0;
    hdn      = (trk_lock && !ho_cor) ? (dn_g & ~up_g) : 3'd0;
  end

  // ---- next state and the controls of this edge ----
  logic quiet_lock, quiet_acq, gear_on, lin_acq;
  always_comb begin
    state_n    = state;
    band_n     = band_q;
    dp_mode    = M_HOLD;
    p_ld       = 5'd15;
    i_ld       = 7'd64;
    s_load     = 1'b0;
    s_hold     = 1'b1;
    s_ld       = '0;
    srch_start = 1'b0;
    cal_start  = 1'b0;
    ho_en      = 1'b0;
    gear_on    = 1'b0;
    lin_acq    = 1'b0;
    quiet_lock = (e <= 7'sd2) && (e >= -7'sd2) && (q == 2'sd0);
    quiet_acq  = f_valid && !f_sat && !sat && (q == 2'sd0) && (e <= 7'sd4) && (e >= -7'sd4);

    case (state)
      S_IDLE: begin
        dp_mode = M_LOAD;
        p_ld    = init_p;
        i_ld    = init_i;
        s_load  = 1'b1;
        s_ld    = init_s;
        band_n  = init_band;
        if (en) begin
          if (preset) state_n = S_TRACK;
          else begin
            state_n    = S_SEARCH;
            srch_start = 1'b1;
            band_n     = 6'd32;         // the first trial (rtl/band_search.sv, start)
            i_ld       = 7'd64;
            p_ld       = 5'd15;
            s_ld       = '0;
          end
        end
      end

      S_SEARCH: begin
        dp_mode = M_LOAD;              // I 64, P 15
        s_load  = 1'b1;                // integrator 0
        band_n  = srch_band;
        if (srch_done) state_n = S_ACQ;
      end

      S_ACQ: begin
        if (!f_valid) begin
          dp_mode = M_HOLD;            // flags not yet through their flops
        end else if (f_sat) begin
          gear_on = 1'b1;
          dp_mode = M_LOAD;
          p_ld    = g_up ? 5'd30 : 5'd0;
          i_ld    = i_gear;
        end else begin
          lin_acq = 1'b1;
          dp_mode = M_FILTER;
          s_hold  = 1'b0;                // no hand-over here: see the header
        end
        if (quiet_acq && quiet_cnt == 6'd15) begin
          if (!gain_ovr && !cal_tried && !reacq) begin
            state_n   = S_CAL;
            cal_start = 1'b1;
            // first calibration codes: the band and I it starts from, P 30 (rtl/cal.sv, where start is
            // 1; where EN = 0 cancels start below, the codes calibration gives without it)
            band_n    = en ? band_q : cal_band;
            dp_mode   = M_LOAD;
            p_ld      = en ? 5'd30 : cal_p;
            i_ld      = en ? i_q : cal_i;
            s_hold    = 1'b1;
            ho_en     = 1'b0;
          end else
            state_n = S_TRACK;
        end
        if ((gear_on && gear_end && !gear_turn && end_cnt == 6'd63) || acq_cnt == 10'd1023) begin
          state_n    = S_SEARCH;
          srch_start = 1'b1;
          band_n     = en ? 6'd32 : srch_band;   // the first trial, unless EN = 0 cancels start
          dp_mode    = M_LOAD;
          p_ld       = 5'd15;
          i_ld       = 7'd64;
          s_load     = 1'b1;
          ho_en      = 1'b0;
        end
      end

      S_CAL: begin
        dp_mode = M_LOAD;
        p_ld    = cal_p;
        i_ld    = cal_i;
        band_n  = cal_band;
        if (cal_done) state_n = S_ACQ;   // cal_band, cal_i, cal_p are then the codes it started on
      end

      S_TRACK: begin
        dp_mode = M_FILTER;
        s_hold  = 1'b0;
        ho_en   = lock;
        if (sat && sat_cnt == 4'd7) begin
          if (lock) begin
            // loss of lock: ACQ on the band and codes it has (R25); this edge holds them
            state_n    = S_ACQ;
            dp_mode    = M_HOLD;
            s_hold     = 1'b1;
            ho_en      = 1'b0;
          end else if (!warm)
            state_n = S_ACQ;
        end
      end

      default: state_n = S_IDLE;
    endcase

    // the reference came back after a stop (the header's table)
    if (ref_lost && state != S_IDLE) begin
      cal_start = 1'b0;
      ho_en     = 1'b0;
      s_load    = 1'b0;
      s_hold    = 1'b1;
      s_ld      = '0;
      if (state == S_SEARCH) begin
        state_n    = S_SEARCH;
        srch_start = 1'b1;
        band_n     = en ? 6'd32 : srch_band;   // the first trial, unless EN = 0 cancels start
        dp_mode    = M_LOAD;
        p_ld       = 5'd15;
        i_ld       = 7'd64;
        s_load     = 1'b1;
      end else if (state == S_CAL) begin
        state_n    = S_ACQ;
        srch_start = 1'b0;
        band_n     = cal_b0;
        dp_mode    = M_LOAD;
        p_ld       = cal_p0;
        i_ld       = cal_i0;
      end else begin
        state_n    = S_ACQ;
        srch_start = 1'b0;
        band_n     = band_q;
        dp_mode    = M_HOLD;
      end
    end

    // the hand-over's band step (its I step and corrections: rtl/dualpath.sv, hup, hdn, hoa)
    if (ho_en && dp_mode == M_FILTER && !(ho_ph == HO_A || ho_ph == HO_B)) begin
      if (ho_up)      band_n = band_q + 6'd1;
      else if (ho_dn) band_n = band_q - 6'd1;
    end

    if (!en && state != S_IDLE) begin
      state_n    = S_IDLE;
      srch_start = 1'b0;
      cal_start  = 1'b0;
    end
  end

  always_comb begin
    use_cal_n = use_cal;
    if (state == S_IDLE)                 use_cal_n = 1'b0;
    else if (cal_start)                  use_cal_n = 1'b0;
    else if (state == S_CAL && cal_done && !ref_lost) use_cal_n = cal_ok;   // (a stop voids it)
  end

  // ---- registers ----
  always_ff @(posedge clk or negedge rstn)
    if (!rstn) begin
      state     <= S_IDLE;
      band_q    <= 6'd32;
      ext_run   <= 1'b0;
      warm      <= 1'b0;
      cal_tried <= 1'b0;
      quiet_cnt <= '0;
      sat_cnt   <= '0;
      acq_cnt   <= '0;
      ho_hold   <= '0;
      acq_dir   <= 1'b0;
      acq_dir_v <= 1'b0;
      gph       <= '0;
      ho_ph     <= '0;
      ca_m      <= '0;
      ca_n      <= 1'b0;
      ho_wup    <= 1'b0;
      ho_e0     <= '0;
      ho_p0     <= 5'd15;
      i0_r      <= 7'd64;
      i0_p      <= 1'b0;
      pc_m      <= '0;
      pc_n      <= 1'b0;
      kc_m      <= '0;
      kc_n      <= 1'b0;
      ho_ps     <= '0;
      ho_is     <= '0;
      ho_ep1    <= '0;
      ho_ep2    <= '0;
      ho_tnt    <= 1'b0;
      ho_rst    <= 1'b0;
      kbu_r     <= 7'd27;
      kbd_r     <= 7'd27;
      kb_pu     <= 1'b0;
      kb_pd     <= 1'b0;
      kb_seen   <= 7'd27;
      plan      <= '0;
      i_far     <= 7'd64;
      i_tgt     <= 7'd64;
      i_rev     <= 7'd64;
      i_ent     <= 7'd64;
      first_turn <= 1'b1;
      leg_end   <= 1'b0;
      end_cnt   <= '0;
      gshift    <= '0;
      lock      <= 1'b0;
      cal_fail  <= 1'b0;
      use_cal   <= 1'b0;
      reacq     <= 1'b0;
      e_q       <= '0;
      q_q       <= '0;
      sat_q     <= 1'b0;
    end else begin
      state   <= state_n;
      band_q  <= band_n;
      ext_run <= ((state_n == S_ACQ) || (state_n == S_TRACK)) && !(ref_lost && state != S_IDLE);
      if (state_n == S_ACQ && state != S_ACQ) reacq <= (state == S_TRACK);

      // counters, cleared on every change of state
      if (state_n != state || ref_lost) begin
        quiet_cnt <= '0;
        sat_cnt   <= '0;
        end_cnt   <= '0;
        acq_cnt   <= '0;
      end else if (state == S_TRACK) begin
        quiet_cnt <= quiet_lock ? ((quiet_cnt == 6'd32) ? quiet_cnt : quiet_cnt + 6'd1) : 6'd0;
        sat_cnt   <= sat ? ((sat_cnt == 4'd8) ? sat_cnt : sat_cnt + 4'd1) : 4'd0;
      end else if (state == S_ACQ) begin
        quiet_cnt <= quiet_acq ? quiet_cnt + 6'd1 : 6'd0;
        end_cnt   <= (gear_on && gear_end && !gear_turn) ? ((end_cnt == 6'd63) ? end_cnt : end_cnt + 6'd1) : 6'd0;
        acq_cnt   <= acq_cnt + 10'd1;
      end

      // gear bookkeeping
      if (state_n == S_ACQ && (state != S_ACQ || ref_lost)) begin
        acq_dir_v  <= 1'b0;
        gshift     <= '0;
        gph        <= '0;
        plan       <= '0;
        first_turn <= 1'b1;
        leg_end    <= 1'b0;
        i_ent      <= (state == S_CAL) ? (ref_lost ? cal_i0 : cal_i) : (state == S_SEARCH) ? 7'd64 : i_q;
      end else if (gear_on) begin
        acq_dir   <= f_late;
        acq_dir_v <= 1'b1;
        if (gear_end) leg_end <= 1'b1;
        gph       <= (i_gear != i_q) ? 3'd0 : (gph == 3'd7) ? gph : gph + 3'd1;
        if (gear_turn) begin
          plan       <= (i_far_n == i_q) ? 2'd2 : 2'd1;
          i_far      <= i_far_n;
          i_tgt      <= i_r;
          i_rev      <= i_q;
          first_turn <= 1'b0;
        end else if (plan == 2'd1 && i_gear == i_far) begin
          plan <= 2'd2;
        end else if (plan == 2'd2 && i_gear == i_tgt) begin
          plan      <= 2'd0;
          acq_dir_v <= 1'b0;           // the next turn is a crossing after the path
          if (gshift != 2'd2) gshift <= gshift + 2'd1;
        end
      end else if (state == S_ACQ && f_valid)
        plan <= 2'd0;                  // the linear loop took over: a later turn plans afresh

      // hand-over's residual: the window, then the correction and the direction's step
      if (kb_seen != kb_base) begin
        kb_seen <= kb_base;
        kbu_r   <= kb_base;
        kbd_r   <= kb_base;
        kb_pu   <= 1'b0;
        kb_pd   <= 1'b0;
        ho_ph   <= '0;
      end else if (state != S_TRACK || state_n != S_TRACK || !lock) begin
        ho_ph <= '0;
      end else if (ho_ph == 4'd0) begin
        if (ho_en && dp_mode == M_FILTER && (ho_up || ho_dn)) begin
          ho_ph  <= 4'd1;
          ho_wup <= ho_up;
          ho_p0  <= p_q;
          i0_r   <= i0_ho;                    // I -+ kb_use, before the quantizer's step
          i0_p   <= 1'b0;
          ho_rst <= 1'b0;
        end
      end else if (ho_ph == 4'd1 || ho_ph == HO_A) begin
        // a window's start: the first after the hand-over, the second after the first correction; or
        // the first again from this update, where it jumps at its correction (once)
        ho_e0  <= e;
        ho_ps  <= '0;
        ho_is  <= '0;
        ho_tnt <= 1'b0;
        if (ho_ph == HO_A && ho_jmp && !ho_rst) begin
          ho_ph  <= 4'd2;
          ho_rst <= 1'b1;
        end else begin
          ho_ph <= ho_ph + 4'd1;
          if (ho_ph == HO_A) begin
            ca_m <= ho_drop ? 5'd0 : ho_c;      // ho_ca <= C, or 0 where dropped
            ca_n <= ho_rneg;
            i0_p <= 1'b1;                       // ho_i0 <= ho_i0 + C (i0_r kept)
            pc_m <= ho_drop ? 5'd0 : ho_c;
            pc_n <= ho_rneg;
          end
        end
      end else if (ho_ph == 4'd2 && ho_jmp && !ho_rst) begin
        // the first window jumps at its second sample: again from this update (once)
        ho_e0  <= e;
        ho_ps  <= '0;
        ho_is  <= '0;
        ho_rst <= 1'b1;
      end else if (ho_ph != HO_B) begin
        ho_ph <= ho_ph + 4'd1;
        ho_ps <= ho_ps + 10'($signed({1'b0, p_q}) - $signed({1'b0, ho_p0}));
        ho_is <= ho_is + 10'($signed({1'b0, i_q}) - $signed({1'b0, ho_i0}));
        if (ho_ph >= 4'd5 && ho_jmp) ho_tnt <= 1'b1;
      end else begin
        ho_ph <= '0;
        // kb_up <= kb_up - ho_ca - C, or kb_dn <= kb_dn + ho_ca + C (modulo 128, as 7 bits)
        kbu_r <= ho_wup ? 7'($signed({1'b0, kb_up}) - ho_ca) : kb_up;
        kbd_r <= ho_wup ? kb_dn : 7'($signed({1'b0, kb_dn}) + ho_ca);
        kb_pu <= ho_wup;
        kb_pd <= !ho_wup;
        kc_m  <= ho_drop ? 5'd0 : ho_c;
        kc_n  <= ho_rneg;
      end
      ho_ep1 <= e;
      ho_ep2 <= ho_ep1;

      if (ho_en && dp_mode == M_FILTER && (ho_up || ho_dn)) ho_hold <= 4'd15;
      else if (ho_hold != 4'd0)                             ho_hold <= ho_hold - 4'd1;

      // LOCK
      if (state_n != S_TRACK)                                  lock <= 1'b0;
      else if (state == S_TRACK && quiet_lock && quiet_cnt == 6'd31) lock <= 1'b1;

      if (state == S_IDLE)                       warm <= en && preset;
      else if (lock)                             warm <= 1'b0;

      // calibration bookkeeping
      use_cal <= use_cal_n;
      if (state == S_IDLE || (state == S_CAL && ref_lost)) begin
        cal_tried <= 1'b0;           // (a calibration that a stop voided runs again)
      end else if (cal_start) begin
        cal_tried <= 1'b1;
        cal_fail  <= 1'b0;
      end else if (state == S_CAL && cal_done) begin
        cal_fail <= !cal_ok;
      end

      // observation: what the last update used
      // (an edge that holds the codes, a loss of lock's or the reference's return, shows the error it
      // read and no quantizer step: no update)
      if (state == S_TRACK || lin_acq) begin
        e_q   <= e;
        q_q   <= (dp_mode == M_HOLD) ? 2'sd0 : q;
        sat_q <= sat;
      end else if (gear_on && dp_mode != M_HOLD) begin
        // the step the gear gave I (P is then at the limiter's end on that side: the dual path's rule)
        e_q   <= f_late ? 7'sd16 : -7'sd16;
        q_q   <= (i_gear == i_q) ? 2'sd0 : (g_up ? 2'sd1 : -2'sd1);
        sat_q <= 1'b1;
      end else begin
        e_q   <= '0;
        q_q   <= '0;
        sat_q <= 1'b0;
      end
    end

  assign slip_en = (state == S_TRACK) && lock;
endmodule
