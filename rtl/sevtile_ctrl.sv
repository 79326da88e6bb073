module sevtile_ctrl #(
    parameter int BIAS_WAIT     = 64,
    parameter int PRESET_WAIT   = 24,
    parameter int TRIAL_SETTLE  = 2,
    parameter int WINDOW        = 64,
    parameter int READBACK      = 3,
    parameter int CAL_TOLERANCE = 8,
    parameter int SETTLE        = 128,
    parameter int LOCK_CYCLES   = 64,
    parameter int RELOCK_CYCLES = 1024,
    parameter int REACQUIRE     = 2048,
    parameter int FB_TIMEOUT    = 4,
    parameter int DRIFT_FILTER  = 8
) (
    input  logic       refclk,
    input  logic       rst_n,

    input  logic [1:0] addr,
    input  logic       write,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,

    input  logic       fb,
    input  logic       hi,
    input  logic       lo,

    output logic       en,
    output logic       pfd_en,
    output logic       preset,
    output logic [3:0] band,
    output logic [2:0] p,
    output logic       lock
);

  localparam int TRIAL_CYCLES = TRIAL_SETTLE + WINDOW + READBACK;
  localparam int COUNT_BITS = 9;
  localparam logic [COUNT_BITS-1:0] TARGET = COUNT_BITS'(WINDOW);
  localparam logic [COUNT_BITS-1:0] TOLERANCE = COUNT_BITS'(CAL_TOLERANCE);

  typedef enum logic [2:0] {OFF, BIAS, IDLE, OPEN, SEARCH, SETTLING, TRACK} state_t;

  function automatic logic [COUNT_BITS-1:0] from_gray(input logic [COUNT_BITS-1:0] gray);
    logic [COUNT_BITS-1:0] value;
    value[COUNT_BITS-1] = gray[COUNT_BITS-1];
    for (int i = COUNT_BITS - 2; i >= 0; i--) value[i] = value[i+1] ^ gray[i];
    return value;
  endfunction

  state_t state;
  logic [11:0] timer;
  logic biased;
  logic start_pending;
  logic load_ratio;
  logic [3:0] ratio;
  logic [3:0] active_ratio;
  logic busy, cal_fail, drift_hi, drift_lo, lost, err;

  // band search
  logic [3:0] trial_bit;
  logic [3:0] fast_band, slow_band;
  logic [COUNT_BITS-1:0] fast_count, slow_count;
  logic have_fast, have_slow;
  logic gate, trial_clear;

  // lock detector
  logic signed [4:0] difference;
  logic [10:0] good_cycles;
  logic relock;
  logic [11:0] unlocked_cycles;
  logic [2:0] quiet_cycles;

  // counter of the band search, clocked by FB
  logic [1:0] gate_fb;
  logic [COUNT_BITS-1:0] trial_count, trial_gray, trial_carry;
  logic [2:0] group_carry;
  logic [1:0] group_full;
  logic trial_full, trial_step;

  // The count runs in three groups of three bits, and registers flag each lower group at 7 and the
  // whole count at its top, so that no carry ripples through more than one group within an FB
  // period at the slow corner.
  always_comb begin
    trial_step = gate_fb[1] && !trial_full;
    group_carry = {trial_step && group_full[0] && group_full[1], trial_step && group_full[0], trial_step};
    for (int group = 0; group < 3; group++) begin
      trial_carry[3*group] = group_carry[group];
      trial_carry[3*group+1] = group_carry[group] && trial_count[3*group];
      trial_carry[3*group+2] = group_carry[group] && trial_count[3*group] && trial_count[3*group+1];
    end
  end

  // trial_clear is set by reset, so it also clears this domain
  always_ff @(posedge fb or posedge trial_clear) begin
    if (trial_clear) begin
      gate_fb <= '0;
      trial_count <= '0;
      trial_gray <= '0;
      group_full <= '0;
      trial_full <= 1'b0;
    end else begin
      gate_fb <= {gate_fb[0], gate};
      trial_count <= trial_count ^ trial_carry;

      // a Gray bit changes where the carry stops, and the top bit with its binary bit
      trial_gray <= trial_gray ^ (trial_carry & ~{1'b0, trial_count[COUNT_BITS-2:0]});

      if (trial_step) group_full[0] <= trial_count[2:0] == 3'd6;
      if (trial_step && group_full[0]) group_full[1] <= trial_count[5:3] == 3'd6;
      if (trial_step && group_full[1] && trial_count[8:6] == 3'd7 && trial_count[2:0] == 3'd6) trial_full <= 1'b1;
    end
  end

  // FB edge counter of the lock detector
  logic [2:0] fb_count, fb_gray;
  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      fb_count <= '0;
      fb_gray <= '0;
    end else begin
      fb_count <= fb_count + 1'b1;
      fb_gray <= (fb_count + 1'b1) ^ ((fb_count + 1'b1) >> 1);
    end
  end

  // synchronisers into REF
  logic [2:0] fb_gray_meta, fb_gray_ref;
  logic [1:0] hi_sync, lo_sync;
  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      fb_gray_meta <= '0;
      fb_gray_ref <= '0;
      hi_sync <= '0;
      lo_sync <= '0;
    end else begin
      fb_gray_meta <= fb_gray;
      fb_gray_ref <= fb_gray_meta;
      hi_sync <= {hi_sync[0], hi};
      lo_sync <= {lo_sync[0], lo};
    end
  end

  logic [2:0] fb_seen, fb_seen_last;
  logic [2:0] fb_edges;
  assign fb_seen = {fb_gray_ref[2], fb_gray_ref[2] ^ fb_gray_ref[1], fb_gray_ref[2] ^ fb_gray_ref[1] ^ fb_gray_ref[0]};
  assign fb_edges = fb_seen - fb_seen_last;

  // register writes
  logic ctrl_write, ratio_write, status_write, start;
  logic ratio_valid;
  assign ctrl_write = write && addr == 2'd0;
  assign ratio_write = write && addr == 2'd1;
  assign status_write = write && addr == 2'd2;
  assign start = ctrl_write && wdata[0] && wdata[1];
  assign ratio_valid = wdata >= 8'd8 && wdata <= 8'd15;

  // the count is frozen READBACK cycles after the gate closes for any ring above 2/3 of
  // the target, so it is read here without a synchroniser
  logic [COUNT_BITS-1:0] count;
  assign count = from_gray(trial_gray);

  // nearer of the two bracketing bands, the faster one on a tie
  logic [3:0] chosen_band;
  logic [COUNT_BITS-1:0] chosen_count;
  logic chosen_ok;
  always_comb begin
    if (!have_slow || (have_fast && fast_count - TARGET <= TARGET - slow_count)) begin
      chosen_band = fast_band;
      chosen_count = fast_count;
    end else begin
      chosen_band = slow_band;
      chosen_count = slow_count;
    end
    chosen_ok = chosen_count + TOLERANCE >= TARGET && chosen_count <= TARGET + TOLERANCE;
  end

  // lock arithmetic
  logic signed [4:0] difference_next;
  logic slipped;
  logic [10:0] needed;
  assign difference_next = difference + $signed({2'b00, fb_edges}) - 5'sd1;
  assign slipped = difference_next >= 5'sd2 || difference_next <= -5'sd2;
  assign needed = relock ? 11'(RELOCK_CYCLES) : 11'(LOCK_CYCLES);

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      state <= OFF;
      timer <= '0;
      biased <= 1'b0;
      start_pending <= 1'b0;
      load_ratio <= 1'b0;
      ratio <= 4'd8;
      active_ratio <= 4'd8;
      busy <= 1'b0;
      cal_fail <= 1'b0;
      lost <= 1'b0;
      err <= 1'b0;
      en <= 1'b0;
      pfd_en <= 1'b0;
      preset <= 1'b1;
      band <= 4'd8;
      lock <= 1'b0;
      trial_bit <= '0;
      fast_band <= '0;
      slow_band <= '0;
      fast_count <= '0;
      slow_count <= '0;
      have_fast <= 1'b0;
      have_slow <= 1'b0;
      gate <= 1'b0;
      trial_clear <= 1'b1;
      difference <= '0;
      good_cycles <= '0;
      relock <= 1'b0;
      unlocked_cycles <= '0;
      quiet_cycles <= '0;
      fb_seen_last <= '0;
    end else begin
      fb_seen_last <= fb_seen;

      // ratio, refused outside 8 to 15
      if (ratio_write) begin
        if (ratio_valid) ratio <= wdata[3:0];
        else err <= 1'b1;
      end

      // sticky flags, cleared by writing 1
      if (status_write) begin
        if (wdata[2]) cal_fail <= 1'b0;
        if (wdata[5]) lost <= 1'b0;
        if (wdata[6]) err <= 1'b0;
      end

      // sequencer
      timer <= timer + 1'b1;
      case (state)
        OFF: ;

        BIAS:
          if (timer == 12'(BIAS_WAIT - 1)) begin
            biased <= 1'b1;
            timer <= '0;
            if (start_pending) state <= OPEN;
            else state <= IDLE;
            start_pending <= 1'b0;
          end

        IDLE: ;

        OPEN: begin
          // the active ratio is loaded only once PFD_EN and LOCK are already low
          if (timer == 12'd0 && load_ratio) begin
            active_ratio <= ratio;
            load_ratio <= 1'b0;
          end
          if (timer == 12'(PRESET_WAIT - 1)) begin
            state <= SEARCH;
            timer <= '0;
            trial_bit <= 4'b1000;
            have_fast <= 1'b0;
            have_slow <= 1'b0;
            band <= 4'b1000;
          end
        end

        SEARCH: begin
          if (timer == 12'(TRIAL_SETTLE - 2)) trial_clear <= 1'b0;
          if (timer == 12'(TRIAL_SETTLE - 1)) gate <= 1'b1;
          if (timer == 12'(TRIAL_SETTLE + WINDOW - 1)) gate <= 1'b0;
          if (timer == 12'(TRIAL_CYCLES - 1)) begin
            timer <= '0;
            trial_clear <= 1'b1;
            if (count > TARGET) begin
              fast_band <= band;
              fast_count <= count;
              have_fast <= 1'b1;
            end else begin
              slow_band <= band;
              slow_count <= count;
              have_slow <= 1'b1;
            end

            // next trial, or band 0 when every trial was slow
            trial_bit <= trial_bit >> 1;
            if (trial_bit == 4'b0000 || (trial_bit == 4'b0001 && band == 4'd1 && count <= TARGET)) begin
              band <= 4'd0;
              if (trial_bit == 4'b0000) state <= SETTLING;
            end else if (trial_bit == 4'b0001) begin
              state <= SETTLING;
            end else begin
              band <= (count > TARGET ? band : band & ~trial_bit) | (trial_bit >> 1);
            end
          end
        end

        SETTLING: ;

        TRACK: ;

        default: state <= OFF;
      endcase

      // choice of band, one cycle after the last trial
      if (state == SETTLING && timer == 12'd0) begin
        band <= chosen_band;
        if (chosen_ok) begin
          preset <= 1'b0;
          pfd_en <= 1'b1;
          relock <= 1'b0;
        end else begin
          cal_fail <= 1'b1;
          busy <= 1'b0;
          state <= IDLE;
        end
      end

      if (state == SETTLING && timer == 12'(SETTLE)) begin
        state <= TRACK;
        timer <= '0;
        difference <= '0;
        good_cycles <= '0;
        unlocked_cycles <= '0;
      end

      // lock detector
      if (state == SETTLING || state == TRACK) begin
        quiet_cycles <= fb_edges != 3'd0 ? 3'd0 : quiet_cycles + (quiet_cycles != 3'(FB_TIMEOUT));
      end else begin
        quiet_cycles <= '0;
      end

      if (state == TRACK) begin
        if (slipped) begin
          difference <= '0;
          good_cycles <= '0;
          if (lock) begin
            lock <= 1'b0;
            lost <= 1'b1;
            relock <= 1'b1;
          end
        end else begin
          difference <= difference_next;
          if (good_cycles != 11'h7ff) good_cycles <= good_cycles + 1'b1;
          if (good_cycles + 1'b1 == needed) begin
            lock <= 1'b1;
            busy <= 1'b0;
          end
        end

        if (lock) unlocked_cycles <= '0;
        else unlocked_cycles <= unlocked_cycles + 1'b1;
      end

      // reacquisition: LOCK not back in time, or FB stopped
      if ((state == TRACK && !lock && unlocked_cycles == 12'(REACQUIRE - 1)) ||
          ((state == SETTLING || state == TRACK) && quiet_cycles == 3'(FB_TIMEOUT - 1) && fb_edges == 3'd0)) begin
        if (lock) lost <= 1'b1;
        lock <= 1'b0;
        busy <= 1'b1;
        pfd_en <= 1'b0;
        preset <= 1'b1;
        gate <= 1'b0;
        trial_clear <= 1'b1;
        state <= OPEN;
        timer <= '0;
      end

      // enable and start, ahead of everything else
      if (ctrl_write) begin
        if (!wdata[0]) begin
          state <= OFF;
          en <= 1'b0;
          biased <= 1'b0;
          start_pending <= 1'b0;
          busy <= 1'b0;
          lock <= 1'b0;
          pfd_en <= 1'b0;
          preset <= 1'b1;
          gate <= 1'b0;
          trial_clear <= 1'b1;
        end else begin
          en <= 1'b1;
          if (start) begin
            load_ratio <= 1'b1;
            cal_fail <= 1'b0;
            busy <= 1'b1;
            lock <= 1'b0;
            pfd_en <= 1'b0;
            preset <= 1'b1;
            gate <= 1'b0;
            trial_clear <= 1'b1;
          end
          if (!biased && state != BIAS) begin
            state <= BIAS;
            timer <= '0;
            start_pending <= wdata[1];
          end else if (state == BIAS) begin
            if (start) start_pending <= 1'b1;
          end else if (start) begin
            state <= OPEN;
            timer <= '0;
          end
        end
      end
    end
  end

  assign p = active_ratio[2:0];

  // drift flags, filtered and only while locked
  logic [3:0] hi_run, lo_run;
  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      hi_run <= '0;
      lo_run <= '0;
      drift_hi <= 1'b0;
      drift_lo <= 1'b0;
    end else begin
      // clear first, so a flag set in the cycle of the clearing write stays set
      if (write && addr == 2'd2) begin
        if (wdata[3]) drift_hi <= 1'b0;
        if (wdata[4]) drift_lo <= 1'b0;
      end
      if (!lock) begin
        hi_run <= '0;
        lo_run <= '0;
      end else begin
        hi_run <= hi_sync[1] ? (hi_run == 4'(DRIFT_FILTER) ? hi_run : hi_run + 1'b1) : 4'd0;
        lo_run <= lo_sync[1] ? (lo_run == 4'(DRIFT_FILTER) ? lo_run : lo_run + 1'b1) : 4'd0;
        if (hi_sync[1] && hi_run == 4'(DRIFT_FILTER - 1)) drift_hi <= 1'b1;
        if (lo_sync[1] && lo_run == 4'(DRIFT_FILTER - 1)) drift_lo <= 1'b1;
      end
    end
  end

  // read data
  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) rdata <= '0;
    else begin
      case (addr)
        2'd0: rdata <= {7'd0, en};
        2'd1: rdata <= {4'd0, ratio};
        2'd2: rdata <= {1'b0, err, lost, drift_lo, drift_hi, cal_fail, busy, lock};
        default: rdata <= {4'd0, band};
      endcase
    end
  end

endmodule
