// Start-up sequencer with the band and trim searches and the lock detector.
module abitone_sequencer #(
  parameter int COUNT_WIDTH   = 14,
  parameter int BIAS_CYCLES   = 250,
  parameter int DLL_CYCLES    = 125,
  parameter int SETTLE_CYCLES = 16,
  parameter int LOCK_ATTEMPTS = 4,
  parameter int TRIM_STEP_PPM = 3000    // nominal trim step in ring frequency
) (
  input  logic                   clk,
  input  logic                   rst_n,

  input  logic                   m_sel,
  input  logic                   auto_recal,
  input  logic                   manual,
  input  logic [3:0]             manual_band,
  input  logic [4:0]             manual_trim,
  input  logic                   restart,

  input  logic [COUNT_WIDTH-1:0] mon_count,
  input  logic                   vctrl_alarm,    // synchronised monitor outputs
  input  logic                   ref_lost,       // synchronised watchdog

  output logic [3:0]             band,
  output logic [4:0]             trim,
  output logic                   dll_en,
  output logic                   inj_en,
  output logic                   locked,
  output logic                   loss_of_lock,
  output logic                   cal_fail,
  output logic [2:0]             state_code
);

  // THRESHOLD TABLES
  // Counts in a window of W clk cycles aim at W*M/8. Every limit is the floor of its real value, so an integer
  // count is above the real limit exactly when it is above the table entry.
  localparam int LW = 12;
  localparam int BAND_BASE = 5;   // the tail DAC's line current goes as BAND_BASE + band

  // At M = 5 the correction window is 4096 cycles, because one count of 2048 (0.078 %) on top of half a trim step
  // could leave the ring over 0.20 %. The 3.0 GHz start keeps 2048 and its lock time.
  localparam int CORRECT_EXP_M6 = 11;
  localparam int CORRECT_EXP_M5 = 12;

  function automatic logic [16*LW-1:0] band_limits(input int target);
    logic [16*LW-1:0] table_bits;
    for (int code = 0; code < 16; code++)
      table_bits[code*LW +: LW] = LW'((target * (2 * BAND_BASE + 1 + 2 * code)) / (2 * BAND_BASE + 2 * code));
    return table_bits;
  endfunction

  function automatic logic [16*LW-1:0] band_steps(input int target);
    logic [16*LW-1:0] table_bits;
    for (int code = 0; code < 16; code++)
      table_bits[code*LW +: LW] = LW'(target / (BAND_BASE + code));
    return table_bits;
  endfunction

  function automatic logic [5*LW-1:0] trim_limits(input int per_eight);
    logic [5*LW-1:0] table_bits;
    int target;
    for (int index = 0; index < 5; index++) begin
      target = per_eight << ((index == 4) ? 5 : 8 - index);
      table_bits[index*LW +: LW] = LW'(target + (target * TRIM_STEP_PPM) / 2000000);
    end
    return table_bits;
  endfunction

  function automatic logic [32*LW-1:0] correction_limits(input int per_eight, input int exponent, input int whole);
    logic [32*LW-1:0] table_bits;
    int target;
    target = per_eight << (exponent - 3);
    for (int k = 0; k < 32; k++)
      table_bits[k*LW +: LW] = LW'(((2 * k + 1 + whole) * target * TRIM_STEP_PPM) / 2000000);
    return table_bits;
  endfunction

  localparam logic [16*LW-1:0] BAND_LIMIT_M6  = band_limits(96);
  localparam logic [16*LW-1:0] BAND_LIMIT_M5  = band_limits(80);
  localparam logic [16*LW-1:0] BAND_STEP_M6   = band_steps(96);
  localparam logic [16*LW-1:0] BAND_STEP_M5   = band_steps(80);
  localparam logic [5*LW-1:0]  TRIM_LIMIT_M6  = trim_limits(6);
  localparam logic [5*LW-1:0]  TRIM_LIMIT_M5  = trim_limits(5);
  localparam logic [32*LW-1:0] ROUND_LIMIT_M6 = correction_limits(6, CORRECT_EXP_M6, 0);   // (k + 1/2) steps
  localparam logic [32*LW-1:0] ROUND_LIMIT_M5 = correction_limits(5, CORRECT_EXP_M5, 0);
  localparam logic [32*LW-1:0] WHOLE_LIMIT_M6 = correction_limits(6, CORRECT_EXP_M6, 1);   // (k + 1) steps
  localparam logic [32*LW-1:0] WHOLE_LIMIT_M5 = correction_limits(5, CORRECT_EXP_M5, 1);

  // STATE
  typedef enum logic [3:0] {
    S_BIAS, S_BAND, S_BAND_CHECK, S_DLL, S_TRIM, S_TRIM_CORRECT, S_LOCK_CHECK, S_LOCKED, S_FAIL, S_LOST
  } state_t;

  state_t                 state;
  logic [11:0]            timer;
  logic                   counting;          // settling when low
  logic [COUNT_WIDTH-1:0] snapshot;
  logic [2:0]             bit_index;
  logic [3:0]             band_code;
  logic [4:0]             trim_code;
  logic                   excursion;
  logic                   excursion_up;
  logic                   lock_phase;
  logic                   lock_pass;
  logic [$clog2(LOCK_ATTEMPTS)-1:0] attempt;
  logic                   dll_on;
  logic                   injection_on;
  logic                   lock_held;
  logic                   lock_lost;
  logic                   calibration_failed;

  // WINDOW AND ERROR
  logic [3:0]             window_exp;
  logic [11:0]            window_last;
  logic [LW-1:0]          target;
  logic [COUNT_WIDTH-1:0] count;
  logic signed [COUNT_WIDTH:0] error;
  logic [COUNT_WIDTH-1:0] magnitude;
  logic                   settle_done;
  logic                   window_done;

  always_comb begin
    case (state)
      S_TRIM:                 window_exp = (bit_index == 3'd4) ? 4'd8 : 4'd11 - {1'b0, bit_index};
      S_TRIM_CORRECT:         window_exp = m_sel ? 4'(CORRECT_EXP_M6) : 4'(CORRECT_EXP_M5);
      S_LOCK_CHECK, S_LOCKED: window_exp = 4'd10;
      default:                window_exp = 4'd7;
    endcase
  end

  assign window_last = 12'((13'd1 << window_exp) - 13'd1);
  assign target      = (m_sel ? LW'(6) : LW'(5)) << (window_exp - 4'd3);
  assign count       = mon_count - snapshot;
  assign error       = $signed({1'b0, count}) - $signed({{(COUNT_WIDTH + 1 - LW){1'b0}}, target});
  assign magnitude   = error[COUNT_WIDTH] ? COUNT_WIDTH'(-error) : error[COUNT_WIDTH-1:0];
  assign settle_done = !counting && timer == '0;
  assign window_done = counting && timer == '0;

  // BAND SEARCH
  logic [LW-1:0] band_limit;
  logic [LW-1:0] band_step;
  logic [3:0]    band_bit;
  logic [3:0]    band_kept;
  logic          band_fail;

  assign band_limit = m_sel ? BAND_LIMIT_M6[band_code*LW +: LW] : BAND_LIMIT_M5[band_code*LW +: LW];
  assign band_step  = m_sel ? BAND_STEP_M6[band_code*LW +: LW]  : BAND_STEP_M5[band_code*LW +: LW];
  assign band_bit   = 4'b1 << bit_index[1:0];
  assign band_kept  = (count > COUNT_WIDTH'(band_limit)) ? band_code & ~band_bit : band_code;
  assign band_fail  = (band_code == 4'd0 || band_code == 4'd15) && magnitude > COUNT_WIDTH'(band_step);

  // TRIM SEARCH
  logic [LW-1:0] trim_limit;
  logic [4:0]    trim_bit;
  logic [4:0]    trim_kept;

  assign trim_limit = m_sel ? TRIM_LIMIT_M6[bit_index*LW +: LW] : TRIM_LIMIT_M5[bit_index*LW +: LW];
  assign trim_bit   = 5'b1 << bit_index;
  assign trim_kept  = (count > COUNT_WIDTH'(trim_limit)) ? trim_code & ~trim_bit : trim_code;

  // TRIM CORRECTION
  logic [5:0]        round_steps;
  logic [5:0]        whole_steps;
  logic signed [7:0] desired;
  logic              fast;
  logic [4:0]        desired_code;
  logic [4:0]        corrected;
  logic [4:0]        moved;
  logic              trim_fail;
  logic              residual_fast;

  always_comb begin
    round_steps = '0;
    whole_steps = '0;
    for (int k = 0; k < 32; k++) begin
      if (magnitude > COUNT_WIDTH'(m_sel ? ROUND_LIMIT_M6[k*LW +: LW] : ROUND_LIMIT_M5[k*LW +: LW]))
        round_steps = round_steps + 6'd1;
      if (magnitude > COUNT_WIDTH'(m_sel ? WHOLE_LIMIT_M6[k*LW +: LW] : WHOLE_LIMIT_M5[k*LW +: LW]))
        whole_steps = whole_steps + 6'd1;
    end
  end

  // a fast ring counts high and needs a lower code
  assign fast         = !error[COUNT_WIDTH];
  assign desired      = fast ? $signed({3'b0, trim_code}) - $signed({2'b0, round_steps})
                             : $signed({3'b0, trim_code}) + $signed({2'b0, round_steps});
  assign desired_code = desired[4:0];
  assign corrected    = (desired < 0) ? 5'd0 : (desired > 31) ? 5'd31 : desired_code;
  assign moved        = (corrected > trim_code) ? corrected - trim_code : trim_code - corrected;
  assign trim_fail    = (corrected == 5'd0 || corrected == 5'd31) && whole_steps > {1'b0, moved};

  // The corrected ring stays on the side of the target where it counted unless the move crossed the target.
  logic [4:0]    moved_index;
  logic [LW-1:0] moved_limit;

  assign moved_index   = moved - 5'd1;
  assign moved_limit   = m_sel ? WHOLE_LIMIT_M6[moved_index*LW +: LW] : WHOLE_LIMIT_M5[moved_index*LW +: LW];
  assign residual_fast = (moved == '0 || magnitude > COUNT_WIDTH'(moved_limit)) ? fast : !fast;

  // LOCK AND RESTART CONDITIONS
  logic searching;
  logic measuring;
  logic lock_window_good;
  logic last_attempt;
  logic lose_lock;
  logic restart_now;
  logic enter_band;

  assign searching = state == S_BAND || state == S_BAND_CHECK || state == S_DLL || state == S_TRIM ||
                     state == S_TRIM_CORRECT;
  assign measuring = (state == S_BAND && !manual) || state == S_BAND_CHECK || state == S_TRIM ||
                     state == S_TRIM_CORRECT || state == S_LOCK_CHECK;
  assign lock_window_good = magnitude <= COUNT_WIDTH'(1);
  assign last_attempt     = attempt == $bits(attempt)'(LOCK_ATTEMPTS - 1);

  assign lose_lock =
      (state == S_LOCKED && (vctrl_alarm || ref_lost || (window_done && magnitude > COUNT_WIDTH'(2)))) ||
      (state == S_LOCK_CHECK && (ref_lost ||
        (window_done && lock_phase && !(lock_pass && lock_window_good) && last_attempt)));

  assign restart_now = restart && state != S_BIAS;
  assign enter_band  = restart_now || (state == S_BIAS && timer == '0) || (searching && ref_lost) ||
                       (lose_lock && auto_recal);

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state              <= S_BIAS;
      timer              <= 12'(BIAS_CYCLES - 1);
      counting           <= 1'b0;
      snapshot           <= '0;
      bit_index          <= 3'd3;
      band_code          <= 4'd8;
      trim_code          <= 5'd16;
      excursion          <= 1'b0;
      excursion_up       <= 1'b0;
      lock_phase         <= 1'b0;
      lock_pass          <= 1'b0;
      attempt            <= '0;
      dll_on             <= 1'b0;
      injection_on       <= 1'b0;
      lock_held          <= 1'b0;
      lock_lost          <= 1'b0;
      calibration_failed <= 1'b0;
    end else begin
      if (timer != '0) timer <= timer - 12'd1;

      if (enter_band) begin
        state        <= S_BAND;
        timer        <= 12'(SETTLE_CYCLES - 1);
        counting     <= 1'b0;
        bit_index    <= 3'd3;
        band_code    <= 4'd8;
        trim_code    <= 5'd16;
        excursion    <= 1'b0;
        dll_on       <= 1'b0;
        injection_on <= 1'b0;
        lock_held    <= 1'b0;
        if (lose_lock) lock_lost <= 1'b1;
        if (restart_now) begin
          lock_lost          <= 1'b0;
          calibration_failed <= 1'b0;
        end

      end else if (lose_lock) begin
        state     <= S_LOST;
        excursion <= 1'b0;
        lock_held <= 1'b0;
        lock_lost <= 1'b1;

      end else if (settle_done && measuring) begin
        snapshot <= mon_count;
        counting <= 1'b1;
        timer    <= window_last;

      end else begin
        case (state)
          S_BAND: begin
            if (manual) begin
              if (settle_done) begin
                state  <= S_DLL;
                timer  <= 12'(DLL_CYCLES - 1);
                dll_on <= 1'b1;
              end
            end else if (window_done) begin
              counting <= 1'b0;
              timer    <= 12'(SETTLE_CYCLES - 1);
              if (bit_index == 3'd0) begin
                band_code <= band_kept;
                state     <= S_BAND_CHECK;
              end else begin
                band_code <= band_kept | (band_bit >> 1);
                bit_index <= bit_index - 3'd1;
              end
            end
          end

          S_BAND_CHECK: begin
            if (window_done) begin
              counting <= 1'b0;
              if (band_fail) begin
                calibration_failed <= 1'b1;
                state              <= S_FAIL;
              end else begin
                state  <= S_DLL;
                timer  <= 12'(DLL_CYCLES - 1);
                dll_on <= 1'b1;
              end
            end
          end

          S_DLL: begin
            if (timer == '0) begin
              counting <= 1'b0;
              timer    <= 12'(SETTLE_CYCLES - 1);
              if (manual) begin
                state        <= S_LOCK_CHECK;
                injection_on <= 1'b1;
                excursion    <= 1'b1;
                excursion_up <= !manual_trim[4];
                lock_phase   <= 1'b0;
                attempt      <= '0;
              end else begin
                state     <= S_TRIM;
                bit_index <= 3'd4;
                trim_code <= 5'd16;
              end
            end
          end

          S_TRIM: begin
            if (window_done) begin
              counting <= 1'b0;
              timer    <= 12'(SETTLE_CYCLES - 1);
              if (bit_index == 3'd0) begin
                trim_code <= trim_kept;
                state     <= S_TRIM_CORRECT;
              end else begin
                trim_code <= trim_kept | (trim_bit >> 1);
                bit_index <= bit_index - 3'd1;
              end
            end
          end

          S_TRIM_CORRECT: begin
            if (window_done) begin
              counting  <= 1'b0;
              timer     <= 12'(SETTLE_CYCLES - 1);
              trim_code <= corrected;
              if (trim_fail) begin
                calibration_failed <= 1'b1;
                state              <= S_FAIL;
              end else begin
                state        <= S_LOCK_CHECK;
                injection_on <= 1'b1;
                excursion    <= 1'b1;
                excursion_up <= residual_fast;
                lock_phase   <= 1'b0;
                attempt      <= '0;
              end
            end
          end

          // The first window runs with the trim two codes off, away from target on the side where the correction
          // left the ring. An injection-locked ring still counts exactly, while a free-running one reads at least
          // the excursion off.
          S_LOCK_CHECK: begin
            if (window_done) begin
              if (!lock_phase) begin
                counting   <= 1'b0;
                timer      <= 12'(SETTLE_CYCLES - 1);
                lock_pass  <= lock_window_good;
                lock_phase <= 1'b1;
                excursion  <= 1'b0;
              end else if (lock_pass && lock_window_good) begin
                state     <= S_LOCKED;
                lock_held <= 1'b1;
                snapshot  <= mon_count;
                timer     <= window_last;
              end else begin
                counting   <= 1'b0;
                timer      <= 12'(SETTLE_CYCLES - 1);
                lock_phase <= 1'b0;
                excursion  <= 1'b1;
                attempt    <= attempt + 1'b1;
              end
            end
          end

          // back-to-back windows
          S_LOCKED: begin
            if (window_done) begin
              snapshot <= mon_count;
              timer    <= window_last;
            end
          end

          default: ;
        endcase
      end
    end
  end

  // OUTPUTS
  // Every output is registered in one stage, so a code and the flag that follows from it change on the same edge.
  logic [4:0] trim_base;
  logic       trim_up;
  logic [2:0] state_number;

  assign trim_base = manual ? manual_trim : trim_code;
  assign trim_up   = excursion_up ? trim_base <= 5'd29 : trim_base < 5'd2;

  always_comb begin
    case (state)
      S_BIAS:                 state_number = 3'd0;
      S_BAND, S_BAND_CHECK:   state_number = 3'd1;
      S_DLL:                  state_number = 3'd2;
      S_TRIM, S_TRIM_CORRECT: state_number = 3'd3;
      S_LOCK_CHECK:           state_number = 3'd4;
      S_LOCKED:               state_number = 3'd5;
      S_FAIL:                 state_number = 3'd6;
      default:                state_number = 3'd7;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band         <= 4'd8;
      trim         <= 5'd16;
      dll_en       <= 1'b0;
      inj_en       <= 1'b0;
      locked       <= 1'b0;
      loss_of_lock <= 1'b0;
      cal_fail     <= 1'b0;
      state_code   <= 3'd0;
    end else begin
      band         <= manual ? manual_band : band_code;
      dll_en       <= dll_on;
      inj_en       <= injection_on;
      locked       <= lock_held;
      loss_of_lock <= lock_lost;
      cal_fail     <= calibration_failed;
      state_code   <= state_number;
      if (!excursion)   trim <= trim_base;
      else if (trim_up) trim <= trim_base + 5'd2;
      else              trim <= trim_base - 5'd2;
    end
  end

endmodule
