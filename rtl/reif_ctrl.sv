// ----------------------------------------------------------------------------
// reif_ctrl.sv   start-up sequencer, band search, tracking and registers
// ----------------------------------------------------------------------------
module reif_ctrl #(
  // Waits in 50 MHz reference cycles, each beside the settling it covers.
  // Figures are schematic block runs (extracted ring) at the slowest of tt,
  // ss, ff and the crossings ss_cold, ff_hot, sf_cold and fs_hot. nbias is at
  // 46 to 73% of its current 2 us after bias_en and at 99% by 3.8 us, so the
  // ring start below was measured with the bias that young, and the first
  // count comes after the cold preset.
  // The start figures hold with the supply up before bias_en. After a
  // power-on the window's reference settles later, so the ring starts after
  // LDO_START (tt, and ss and sf at -40 C) and at ss and sf, -40 C the first
  // trial counts below vmid.
  parameter int BIAS_SETTLE   = 100,  // 2 us, orders ldo_en after bias_en, nbias 99% at 3.77 us at sf_cold
  parameter int LDO_START     = 16,   // 0.32 us, ring start 117 ns at ss_cold, 120 ns with bias_en 2 us before (vctrl at vmid, supply up first)
  parameter int PRESET_SETTLE = 25,   // 0.5 us, vctrl to 2 mV in 223 ns for the worst step between taps (fs_hot)
  parameter int PRESET_COLD   = 175,  // 3.5 us from bias settled, vmid to 2 mV 4.67 us after bias_en at ss (supply up first)
  parameter int TRIAL_SETTLE  = 8,    // 0.16 us, regulator at a new ring load, 22 MHz pole at ss and 0.53 mA
  parameter int TRIAL_COUNT   = 32,
  parameter int GAIN_COUNT    = 64,
  parameter int ARM_CYCLES    = 8,    // 0.16 us, as TRIAL_SETTLE for manual codes loaded on entry
  parameter int LOCK_CYCLES   = 128,  // 2.56 us with one divided edge in every reference cycle
  parameter int TRACK_FILTER  = 4,
  parameter int TRACK_WAIT    = 100,  // 2 us, twice R C1 at ss (1 us) after a bank step
  parameter int TRACK_HOLDOFF = 512,  // 10 us, tracking starts here if lock has not come first
  parameter int REF_LOSS      = 15,   // divided edges without a reference edge

  // icp_sel + 1 = floor(GAIN_K / gain), toward the lower current. A closed-loop
  // bandwidth of 3.2 MHz needs 309 at tt and N = 12 with the 8 kOhm filter, the
  // bandgap window and 64-cycle counts after 0.5 us presets (reif_model gain on
  // the committed tt table, extracted ring). 311 is the top of the range, 288
  // to 311, that gives icp_sel 11 there at the count of 24.
  parameter int GAIN_K        = 311
) (
  input  logic       rst_n,
  input  logic       ref_clk,
  input  logic       div_clk,
  input  logic       hi,
  input  logic       lo,
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic       bias_en,
  output logic       ldo_en,
  output logic [1:0] pre,
  output logic       pump_en,
  output logic [3:0] icp_sel,
  output logic [1:0] coarse,
  output logic [4:0] band,
  output logic [3:0] n,
  output logic       div_rstb,
  output logic       lock,
  output logic       cal_fail
);

  // Tracking at band 0 or 31 with its comparator asking for one more step.
  // cal_fail is raised there only when lock is not held, and holds until a
  // bank step or a restart.
  logic range_end;

  // --------------------------------------------------------------------------
  // Constants
  // --------------------------------------------------------------------------
  localparam int TW = 12;   // sequencer timer
  localparam int CW = 10;   // divided-edge Gray counter
  localparam int LW = 8;    // lock detector run

  localparam logic [1:0] PRE_RELEASE = 2'b00;
  localparam logic [1:0] PRE_MID     = 2'b01;
  localparam logic [1:0] PRE_LO      = 2'b10;
  localparam logic [1:0] PRE_HI      = 2'b11;

  localparam logic [1:0] STEP_NONE   = 2'b00;
  localparam logic [1:0] STEP_DOWN   = 2'b01;
  localparam logic [1:0] STEP_UP     = 2'b10;

  localparam logic [4:0] BAND_MID    = 5'd18;
  localparam logic [1:0] BAND_LOWER  = 2'b10;

  typedef enum logic [3:0] {
    S_RESET     = 4'd0,
    S_BIAS      = 4'd1,
    S_LDO       = 4'd2,
    S_PRESET    = 4'd3,
    S_COARSE    = 4'd4,
    S_SEARCH    = 4'd5,
    S_GAIN_LO   = 4'd6,
    S_GAIN_HI   = 4'd7,
    S_ICP       = 4'd8,
    S_ARM       = 4'd9,
    S_LOCK_WAIT = 4'd10,
    S_TRACK     = 4'd11
  } state_t;

  localparam logic [TW-1:0] T_BIAS     = TW'(BIAS_SETTLE - 1);
  localparam logic [TW-1:0] T_LDO      = TW'(LDO_START - 1);
  localparam logic [TW-1:0] T_PRESET   = TW'(PRESET_SETTLE - 1);
  localparam logic [TW-1:0] T_COLD     = TW'(PRESET_COLD - 1);
  localparam logic [TW-1:0] T_TRIAL_S  = TW'(TRIAL_SETTLE - 1);
  localparam logic [TW-1:0] T_TRIAL_E  = TW'(TRIAL_SETTLE + TRIAL_COUNT - 1);
  localparam logic [TW-1:0] T_GAIN_E   = TW'(GAIN_COUNT);
  localparam logic [TW-1:0] T_ARM      = TW'(ARM_CYCLES - 1);
  localparam logic [TW-1:0] T_HOLDOFF  = TW'(TRACK_HOLDOFF - 1);
  localparam logic [TW-1:0] T_TRACK    = TW'(TRACK_WAIT);
  localparam logic [CW-1:0] TRIAL_REF  = CW'(TRIAL_COUNT);
  localparam logic [CW-1:0] GAIN_REF   = CW'(GAIN_COUNT);
  localparam logic [LW-1:0] T_LOCK     = LW'(LOCK_CYCLES - 1);
  localparam logic [12:0]   K          = 13'(GAIN_K);

  function automatic logic [CW-1:0] to_gray(input logic [CW-1:0] value);
    to_gray = value ^ (value >> 1);
  endfunction

  function automatic logic [CW-1:0] from_gray(input logic [CW-1:0] value);
    from_gray[CW-1] = value[CW-1];
    for (int i = CW - 2; i >= 0; i--) from_gray[i] = from_gray[i+1] ^ value[i];
  endfunction

  function automatic logic [CW-1:0] distance(input logic [CW-1:0] a, input logic [CW-1:0] b);
    distance = (a > b) ? a - b : b - a;
  endfunction

  // --------------------------------------------------------------------------
  // Reset
  // --------------------------------------------------------------------------
  // Asserted at once, released on the second reference edge. The divided
  // clock is stopped by div_rstb until the first trial, so its domain shares it.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // --------------------------------------------------------------------------
  // Divided-clock domain
  // --------------------------------------------------------------------------
  // The count runs in binary beside its Gray copy, so that the Gray flops
  // are one XOR behind the incrementer. Decoding the Gray count first put a
  // nine-XOR chain ahead of the adder and missed the 5 ns clock at ss.
  logic [CW-1:0] count_div, gray_div;

  always_ff @(posedge div_clk or negedge reset_n)
    if (!reset_n) begin
      count_div <= '0;
      gray_div  <= '0;
    end else begin
      count_div <= count_div + 1'b1;
      gray_div  <= to_gray(count_div + 1'b1);
    end

  // Reference watchdog. A 2-bit Gray tick from the reference domain is
  // resynchronised here, so that lock can fall while the reference is stopped.
  logic [1:0] ref_tick;
  logic [1:0] tick_s1, tick_s2, tick_last;
  logic [3:0] silent;
  logic       ref_lost;

  always_ff @(posedge div_clk or negedge reset_n)
    if (!reset_n) begin
      tick_s1   <= '0;
      tick_s2   <= '0;
      tick_last <= '0;
      silent    <= '0;
      ref_lost  <= 1'b0;
    end else begin
      tick_s1   <= ref_tick;
      tick_s2   <= tick_s1;
      tick_last <= tick_s2;
      if (tick_s2 != tick_last) silent <= '0;
      else if (silent != 4'(REF_LOSS)) silent <= silent + 1'b1;
      ref_lost  <= (silent == 4'(REF_LOSS));
    end

  // --------------------------------------------------------------------------
  // Count sampling
  // --------------------------------------------------------------------------
  // The count is taken on the falling reference edge, half a cycle from the
  // divided edge in lock, and then passes two rising-edge flops.
  logic [CW-1:0] gray_fall, gray_s1, gray_s2;
  logic [CW-1:0] count_now;

  always_ff @(negedge ref_clk or negedge reset_n)
    if (!reset_n) gray_fall <= '0;
    else          gray_fall <= gray_div;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      gray_s1 <= '0;
      gray_s2 <= '0;
    end else begin
      gray_s1 <= gray_fall;
      gray_s2 <= gray_s1;
    end

  assign count_now = from_gray(gray_s2);

  // --------------------------------------------------------------------------
  // Synchronisers
  // --------------------------------------------------------------------------
  logic hi_s1, hi_s2, lo_s1, lo_s2;
  logic lost_s1, lost_s2;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      hi_s1    <= 1'b0;
      hi_s2    <= 1'b0;
      lo_s1    <= 1'b0;
      lo_s2    <= 1'b0;
      lost_s1  <= 1'b0;
      lost_s2  <= 1'b0;
      ref_tick <= '0;
    end else begin
      hi_s1    <= hi;
      hi_s2    <= hi_s1;
      lo_s1    <= lo;
      lo_s2    <= lo_s1;
      lost_s1  <= ref_lost;
      lost_s2  <= lost_s1;
      ref_tick <= {ref_tick[0], ~ref_tick[1]};
    end

  // --------------------------------------------------------------------------
  // Registers
  // --------------------------------------------------------------------------
  logic       manual;
  logic [1:0] coarse_manual;
  logic [4:0] band_manual;
  logic [3:0] icp_manual;
  logic [7:0] gain;
  logic       restart;
  logic       n_valid;

  assign n_valid = (wdata >= 8'd8) && (wdata <= 8'd12);
  assign restart = we && ((addr == 3'd1 && n_valid) || (addr == 3'd0 && wdata[1]));

  // Held only while rst_n is low, so a write on the first edge after it counts.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      manual        <= 1'b0;
      n             <= 4'd12;
      coarse_manual <= 2'd1;
      band_manual   <= BAND_MID;
      icp_manual    <= 4'd6;
    end else if (we) begin
      case (addr)
        3'd0:    manual        <= wdata[0];
        3'd1:    if (n_valid) n <= wdata[3:0];
        3'd3:    coarse_manual <= wdata[1:0];
        3'd4:    band_manual   <= wdata[4:0];
        3'd5:    icp_manual    <= wdata[3:0];
        default: ;
      endcase
    end

  // --------------------------------------------------------------------------
  // Sequencer
  // --------------------------------------------------------------------------
  state_t        state;
  logic [TW-1:0] timer;
  logic [TW-1:0] preset_age;
  logic          preset_cold;
  logic [CW-1:0] count_start;
  logic [CW-1:0] count_lo;
  logic          second_trial;
  logic [CW-1:0] first_error;
  logic [1:0]    bit_index;
  logic [2:0]    upper;
  logic [12:0]   icp_sum;

  logic [CW-1:0] count;
  logic [CW-1:0] trial_error;
  logic          trial_done;
  logic          trial_fast;
  logic          gain_ready;
  logic          gain_done;
  logic [12:0]   icp_next;

  assign count       = count_now - count_start;
  assign trial_error = distance(count, TRIAL_REF);
  assign trial_done  = (timer == T_TRIAL_E);
  assign trial_fast  = (count > TRIAL_REF);
  assign gain_ready  = (preset_age >= (preset_cold ? T_COLD : T_PRESET));
  assign gain_done   = (timer == T_GAIN_E);
  assign icp_next    = icp_sum + {5'd0, gain};

  // Tap nearest the lock point that the two gain counts predict, for the
  // release. to_lo and to_hi are the lock point's distances in counts from
  // the vlo and vhi counts, negative beyond them.
  logic [CW:0]   to_lo, to_hi;
  logic [CW+2:0] to_lo_3, to_hi_3;
  logic          near_lo, near_hi;
  logic [1:0]    release_tap;

  assign to_lo       = {1'b0, GAIN_REF} - {1'b0, count_lo};
  assign to_hi       = {1'b0, count} - {1'b0, GAIN_REF};
  assign to_lo_3     = {1'b0, to_lo, 1'b0} + {2'b00, to_lo};
  assign to_hi_3     = {1'b0, to_hi, 1'b0} + {2'b00, to_hi};
  assign near_lo     = to_lo[CW] || to_lo == '0 || (!to_hi[CW] && to_lo_3 < {2'b00, to_hi});
  assign near_hi     = to_hi[CW] || to_hi == '0 || (!to_lo[CW] && to_hi_3 < {2'b00, to_lo});
  assign release_tap = near_lo ? PRE_LO : near_hi ? PRE_HI : PRE_MID;

  // trial bit kept when the count is above the reference count
  logic [2:0] trial_bit, next_bit, kept;
  assign trial_bit = 3'b001 << bit_index;
  assign next_bit  = trial_bit >> 1;
  assign kept      = trial_fast ? upper : (upper & ~trial_bit);

  // lock detector and tracking state, driven below
  logic [CW-1:0] count_last;
  logic [LW-1:0] clean_cycles;
  logic          lock_q;
  logic [TW-1:0] track_timer;
  logic [2:0]    agree;
  logic [1:0]    request, request_q, last_step;
  logic          one_edge;
  logic          released;
  logic          at_end;

  assign one_edge  = (count_now - count_last == CW'(1));
  assign released  = (state == S_LOCK_WAIT) || (state == S_TRACK);
  assign at_end    = (request == STEP_DOWN) ? (band == 5'd0) : (band == 5'd31);

  // Both comparators asserted can only come from a failed comparator, and
  // tracking then goes on in its last direction so that it ends at a code end.
  always_comb
    if (hi_s2 && !lo_s2)      request = STEP_DOWN;
    else if (lo_s2 && !hi_s2) request = STEP_UP;
    else if (hi_s2 && lo_s2)  request = last_step;
    else                      request = STEP_NONE;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      state        <= S_RESET;
      timer        <= '0;
      preset_age   <= '0;
      preset_cold  <= 1'b1;
      count_start  <= '0;
      count_lo     <= '0;
      second_trial <= 1'b0;
      first_error  <= '0;
      bit_index    <= '0;
      upper        <= '0;
      icp_sum      <= '0;
      gain         <= '0;
      bias_en      <= 1'b0;
      ldo_en       <= 1'b0;
      pre          <= PRE_MID;
      pump_en      <= 1'b0;
      icp_sel      <= 4'd6;
      coarse       <= 2'd0;
      band         <= BAND_MID;
      div_rstb     <= 1'b0;
      cal_fail     <= 1'b0;
      range_end    <= 1'b0;
      count_last   <= '0;
      clean_cycles <= '0;
      lock_q       <= 1'b0;
      track_timer  <= '0;
      agree        <= '0;
      request_q    <= STEP_NONE;
      last_step    <= STEP_NONE;
    end else begin
      timer <= timer + 1'b1;
      if (preset_age != '1) preset_age <= preset_age + 1'b1;

      // restart from the preset to vmid
      if (restart && state >= S_PRESET) begin
        state        <= S_PRESET;
        timer        <= '0;
        pre          <= PRE_MID;
        preset_age   <= (pre == PRE_MID) ? preset_age : '0;
        pump_en      <= 1'b0;
        div_rstb     <= 1'b0;
        cal_fail     <= 1'b0;
        range_end    <= 1'b0;
        lock_q       <= 1'b0;
        clean_cycles <= '0;
      end else begin
        case (state)
          S_RESET: begin
            bias_en <= 1'b1;
            timer   <= '0;
            state   <= S_BIAS;
          end

          // The preset buffer runs from the bias, so the first preset is
          // timed from the end of the bias settling.
          S_BIAS:
            if (timer == T_BIAS) begin
              ldo_en     <= 1'b1;
              preset_age <= '0;
              timer      <= '0;
              state      <= S_LDO;
            end

          S_LDO:
            if (timer == T_LDO) begin
              timer <= '0;
              state <= S_PRESET;
            end

          S_PRESET:
            if (preset_age >= (preset_cold ? T_COLD : T_PRESET)) begin
              timer       <= '0;
              preset_cold <= 1'b0;
              if (manual) begin
                coarse  <= coarse_manual;
                band    <= band_manual;
                icp_sel <= icp_manual;
                state   <= S_ARM;
              end else begin
                div_rstb     <= 1'b1;
                second_trial <= 1'b0;
                coarse       <= 2'd1;
                band         <= BAND_MID;
                state        <= S_COARSE;
              end
            end

          // Two trials. Coarse 1 at band 18 first: if it reaches the target,
          // the nearer of coarse 0 and 1 at band 18 is kept, otherwise coarse 1
          // at band 0 decides between coarse 1 and coarse 3. Coarse 0 is the
          // slower setting at every code, so it never needs a trial when coarse 1
          // falls short, and coarse 3 is taken untried because it is the only
          // setting left.
          S_COARSE: begin
            if (timer == T_TRIAL_S) count_start <= count_now;
            if (trial_done) begin
              timer <= '0;
              if (!second_trial) begin
                second_trial <= 1'b1;
                first_error  <= trial_error;
                if (count >= TRIAL_REF) coarse <= 2'd0;
                else                    band   <= 5'd0;
              end else begin
                if (coarse == 2'd0) coarse <= (trial_error <= first_error) ? 2'd0 : 2'd1;
                else                coarse <= (count < TRIAL_REF) ? 2'd3 : 2'd1;
                band      <= BAND_MID;
                upper     <= 3'b100;
                bit_index <= 2'd2;
                state     <= S_SEARCH;
              end
            end
          end

          // upper three bank bits, binary, lower two at mid-code
          S_SEARCH: begin
            if (timer == T_TRIAL_S) count_start <= count_now;
            if (trial_done) begin
              timer <= '0;
              if (bit_index == 2'd0) begin
                band       <= {kept, BAND_LOWER};
                pre        <= PRE_LO;
                preset_age <= '0;
                state      <= S_GAIN_LO;
              end else begin
                upper     <= kept | next_bit;
                band      <= {kept | next_bit, BAND_LOWER};
                bit_index <= bit_index - 1'b1;
              end
            end
          end

          S_GAIN_LO:
            if (!gain_ready) timer <= '0;
            else begin
              if (timer == '0) count_start <= count_now;
              if (gain_done) begin
                count_lo   <= count;
                pre        <= PRE_HI;
                preset_age <= '0;
                timer      <= '0;
                state      <= S_GAIN_HI;
              end
            end

          S_GAIN_HI:
            if (!gain_ready) timer <= '0;
            else begin
              if (timer == '0) count_start <= count_now;
              if (gain_done) begin
                if (count <= count_lo)                 gain <= 8'd0;
                else if (count - count_lo > CW'(255)) gain <= 8'd255;
                else                                   gain <= 8'(count - count_lo);
                pre     <= release_tap;
                icp_sum <= '0;
                icp_sel <= 4'd0;
                timer   <= '0;
                state   <= S_ICP;
              end
            end

          // largest icp_sel with (1 + icp_sel) gain <= K, one step a cycle
          S_ICP:
            if (gain == 8'd0) begin
              icp_sel  <= 4'd15;
              div_rstb <= 1'b0;
              timer    <= '0;
              state    <= S_ARM;
            end else if (timer == '0) begin
              icp_sum <= {5'd0, gain};
            end else if (icp_sel != 4'd15 && icp_next <= K) begin
              icp_sum <= icp_next;
              icp_sel <= icp_sel + 1'b1;
            end else begin
              div_rstb <= 1'b0;
              timer    <= '0;
              state    <= S_ARM;
            end

          // divider and detector in reset, then release, pump and divider together
          S_ARM:
            if (timer == T_ARM) begin
              pre          <= PRE_RELEASE;
              pump_en      <= 1'b1;
              div_rstb     <= 1'b1;
              timer        <= '0;
              count_last   <= count_now;
              clean_cycles <= '0;
              lock_q       <= 1'b0;
              state        <= S_LOCK_WAIT;
            end

          S_LOCK_WAIT:
            if (lock_q || timer == T_HOLDOFF) begin
              track_timer <= T_TRACK;
              agree       <= '0;
              request_q   <= STEP_NONE;
              last_step   <= STEP_NONE;
              state       <= S_TRACK;
            end

          // One decision after TRACK_FILTER agreeing cycles: a bank step and
          // TRACK_WAIT, or at an end code the status and TRACK_WAIT. A quiet
          // pair of comparators clears range_end after the same filter.
          S_TRACK:
            if (track_timer != '0) begin
              track_timer <= track_timer - 1'b1;
              agree       <= '0;
              request_q   <= STEP_NONE;
            end else begin
              request_q <= request;
              if (request != request_q)               agree <= 3'd1;
              else if (agree != 3'(TRACK_FILTER - 1)) agree <= agree + 1'b1;

              if (request == request_q && agree == 3'(TRACK_FILTER - 1)) begin
                if (request == STEP_NONE) range_end <= 1'b0;
                else begin
                  track_timer <= T_TRACK;
                  agree       <= '0;
                  request_q   <= STEP_NONE;
                  last_step   <= request;
                  if (at_end) begin
                    range_end <= 1'b1;
                    if (!lock_q) cal_fail <= 1'b1;
                  end else begin
                    band      <= (request == STEP_DOWN) ? band - 1'b1 : band + 1'b1;
                    range_end <= 1'b0;
                    cal_fail  <= 1'b0;
                  end
                end
              end
            end

          default: state <= S_RESET;
        endcase

        // Lock detector. The count is sampled half a reference cycle from
        // the divided edge in lock, so it advances by exactly one a cycle
        // until the phase error passes half a period, as it does at every
        // slip. Lock asserts after LOCK_CYCLES such cycles in a row and falls
        // on the first other one, or on a lost reference.
        if (released) begin
          count_last <= count_now;
          if (!one_edge || lost_s2) begin
            clean_cycles <= '0;
            lock_q       <= 1'b0;
          end else if (clean_cycles != T_LOCK) begin
            clean_cycles <= clean_cycles + 1'b1;
          end else begin
            lock_q <= 1'b1;
          end
        end
      end
    end

  assign lock = lock_q && !ref_lost;

  // --------------------------------------------------------------------------
  // Read mux
  // --------------------------------------------------------------------------
  always_comb
    case (addr)
      3'd0:    rdata = {7'd0, manual};
      3'd1:    rdata = {4'd0, n};
      3'd2:    rdata = {state, range_end, (state < S_LOCK_WAIT), cal_fail, lock};
      3'd3:    rdata = {6'd0, coarse};
      3'd4:    rdata = {3'd0, band};
      3'd5:    rdata = {4'd0, icp_sel};
      3'd6:    rdata = gain;
      default: rdata = 8'd0;
    endcase

endmodule
