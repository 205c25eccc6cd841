// Mostrel control logic, clocked by ref100 (CFG_CLK).
module mostrel_ctrl #(
  parameter int BIAS_WAIT_CYCLES = 500,  // 6.5 time constants of the ring's bias gate filter at tt, 5.3 at slow
  parameter int PRESET_CYCLES   = 15,    // 5 time constants of Cz through the preset switch
  parameter int SETTLE_CYCLES   = 6,     // regulator recovery after a band step
  parameter int SEARCH_WINDOW   = 16,
  parameter int LOCK_WINDOW     = 64,    // final comparison and lock detector
  parameter int READ_DELAY      = 6,
  parameter int ALIGN_CYCLES    = 2,
  parameter int CLR_HOLD_CYCLES = 8,
  parameter int CAL_TIMEOUT     = 2000,  // 20 us
  parameter int WATCHDOG_CYCLES = 16,    // fb200 cycles, 80 ns at lock
  parameter logic [2:0] START_BAND = 3'd4
) (
  input  logic       CFG_CLK,
  input  logic       RST_N,
  input  logic       CFG_WE,
  input  logic [1:0] CFG_ADDR,
  input  logic [7:0] CFG_WDATA,
  output logic [7:0] CFG_RDATA,
  output logic       LOCK,
  output logic       LOSS_OF_LOCK,
  output logic       CAL_FAIL,

  output logic       SEL0,
  output logic       SEL1,
  output logic       B0,
  output logic       B1,
  output logic       B2,
  output logic       DIVRST,
  output logic       WPFD_RST,
  output logic       PRESET,
  output logic       CLR,
  output logic       FORCE_W,
  output logic       FORCE_N,
  input  logic       PGOOD_N,
  input  logic       NARROW,
  input  logic       FB200
);

  localparam logic [7:0] SEARCH_TARGET = 8'(2 * SEARCH_WINDOW);
  localparam logic [7:0] LOCK_TARGET   = 8'(2 * LOCK_WINDOW);
  localparam int         BIAS_BITS     = $clog2(BIAS_WAIT_CYCLES);

  function automatic logic [7:0] to_gray(input logic [7:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [7:0] from_gray(input logic [7:0] gray);
    logic [7:0] value;
    value[7] = gray[7];
    for (int i = 6; i >= 0; i--) value[i] = value[i + 1] ^ gray[i];
    return value;
  endfunction

  function automatic logic [7:0] distance(input logic [7:0] count, input logic [7:0] target);
    return (count > target) ? count - target : target - count;
  endfunction

  // RESET SYNCHRONIZER
  logic [1:0] reset_sync;
  logic       rst_n;

  always_ff @(posedge CFG_CLK or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign rst_n = reset_sync[1];

  // INPUT SYNCHRONIZERS
  logic [1:0] pgood_sync;
  logic [1:0] narrow_sync;
  logic       power_good;

  always_ff @(posedge CFG_CLK or negedge rst_n)
    if (!rst_n) begin
      pgood_sync  <= 2'b00;
      narrow_sync <= 2'b00;
    end else begin
      pgood_sync  <= {pgood_sync[0], ~PGOOD_N};
      narrow_sync <= {narrow_sync[0], NARROW};
    end

  assign power_good = pgood_sync[1];

  // REGISTER WRITES
  logic [1:0] n_sel;        // 0, 1, 2 for N = 24, 28, 32
  logic [1:0] mode_ovr;     // bit 0 forces wide, bit 1 forces narrow
  logic       band_man;
  logic       auto_relock;
  logic [2:0] band_manual;

  logic       ctrl_write, band_write, status_write;
  logic       n_change, start_write, relock_request;

  assign ctrl_write     = CFG_WE && CFG_ADDR == 2'd0;
  assign band_write     = CFG_WE && CFG_ADDR == 2'd1;
  assign status_write   = CFG_WE && CFG_ADDR == 2'd2;
  assign start_write    = ctrl_write && CFG_WDATA[2];
  assign n_change       = ctrl_write && CFG_WDATA[1:0] != 2'd3 && CFG_WDATA[1:0] != n_sel;
  assign relock_request = n_change || start_write;

  always_ff @(posedge CFG_CLK or negedge rst_n)
    if (!rst_n) begin
      n_sel       <= 2'd0;
      mode_ovr    <= 2'd0;
      band_man    <= 1'b0;
      auto_relock <= 1'b0;
      band_manual <= 3'd0;
    end else begin
      if (ctrl_write) begin
        if (CFG_WDATA[1:0] != 2'd3) n_sel <= CFG_WDATA[1:0];
        mode_ovr    <= CFG_WDATA[4:3];
        band_man    <= CFG_WDATA[5];
        auto_relock <= CFG_WDATA[6];
      end
      if (band_write) band_manual <= CFG_WDATA[2:0];
    end

  // MEASUREMENT WINDOW
  // One engine serves the band search and the lock detector. CLEAR holds the fb200 counter in
  // reset and doubles as the settling time after a band step.
  typedef enum logic [1:0] {M_IDLE, M_CLEAR, M_OPEN, M_READ} meas_state_t;

  meas_state_t meas_state;
  logic [6:0]  meas_timer;
  logic        meas_start, meas_long, meas_abort;
  logic        meas_done;
  logic [7:0]  meas_count;
  logic        count_run;    // low resets the fb200 counter
  logic        window_en;
  logic [7:0]  gray_meta, gray_sync;

  always_ff @(posedge CFG_CLK or negedge rst_n)
    if (!rst_n) begin
      meas_state <= M_IDLE;
      meas_timer <= '0;
      meas_done  <= 1'b0;
      meas_count <= '0;
      count_run  <= 1'b0;
      window_en  <= 1'b0;
    end else begin
      meas_done <= 1'b0;
      if (meas_abort) begin
        meas_state <= M_IDLE;
        count_run  <= 1'b0;
        window_en  <= 1'b0;
      end else begin
        case (meas_state)
          M_IDLE:
            if (meas_start) begin
              meas_state <= M_CLEAR;
              meas_timer <= 7'(SETTLE_CYCLES - 1);
              count_run  <= 1'b0;
            end
          M_CLEAR:
            if (meas_timer == 0) begin
              meas_state <= M_OPEN;
              meas_timer <= meas_long ? 7'(LOCK_WINDOW - 1) : 7'(SEARCH_WINDOW - 1);
              window_en  <= 1'b1;
            end else begin
              meas_timer <= meas_timer - 7'd1;
              if (meas_timer == 1) count_run <= 1'b1;
            end
          M_OPEN:
            if (meas_timer == 0) begin
              meas_state <= M_READ;
              meas_timer <= 7'(READ_DELAY - 1);
              window_en  <= 1'b0;
            end else begin
              meas_timer <= meas_timer - 7'd1;
            end
          M_READ:
            if (meas_timer == 0) begin
              meas_state <= M_IDLE;
              meas_count <= from_gray(gray_sync);
              meas_done  <= 1'b1;
            end else begin
              meas_timer <= meas_timer - 7'd1;
            end
          default:
            meas_state <= M_IDLE;
        endcase
      end
    end

  // FB200 COUNTER
  // Crossing into fb200: window_en leaves a ref100 flop just after a ref100 rising edge and is
  // sampled on fb200's falling edge. At lock fb200 rises on ref200's rising edges, so its falling
  // edge sits 2.14 ns (N = 28, duty 3/7), 2.5 ns (N = 24, 32) or 2.86 ns (N = 28, duty 4/7)
  // after one and at least 2.14 ns before the next. The first flop therefore always sees a
  // settled window_en and the count is exactly twice the window length. The second flop only
  // gives a metastable sample a full fb200 period while the search runs unaligned.
  // Crossing back: the count is gray coded, passes two ref100 flops and is read READ_DELAY
  // cycles after the window closes, when the last increment (at most three fb200 periods after
  // window_en falls) is long settled. A read during an increment is off by one at most.
  logic [1:0] window_sync;
  logic [7:0] fb_count, fb_gray;

  always_ff @(negedge FB200 or negedge count_run)
    if (!count_run) begin
      window_sync <= 2'b00;
      fb_count    <= '0;
      fb_gray     <= '0;
    end else begin
      window_sync <= {window_sync[0], window_en};
      if (window_sync[1] && fb_count != 8'hff) begin
        fb_count <= fb_count + 8'd1;
        fb_gray  <= to_gray(fb_count + 8'd1);
      end
    end

  always_ff @(posedge CFG_CLK or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= fb_gray;
      gray_sync <= gray_meta;
    end

  // REFERENCE WATCHDOG
  // Runs on the falling edge of fb200, because mode_ctl holds fb100 in wide mode. ref_tick
  // changes every 20 ns, which is every fourth fb200 cycle at lock and every ninth at most with
  // band 7 at the top of VCTRL at fast (5.1 GHz, N = 24), so a running ref100 never lets the
  // stall count reach 16. The falling edge keeps the samples of ref_tick and the release of
  // watchdog_run 2.14 ns or more from the ref100 edge where they change, in lock. A release
  // that lands on an fb200 edge only starts the count a cycle late. watchdog_run clears the
  // watchdog once ref100 has seen the loss, and holds it in reset with RST_N.
  logic [1:0] ref_phase;
  logic       ref_tick;
  logic [2:0] tick_sync;
  logic [3:0] stall;
  logic       ref_lost;
  logic       watchdog_run;
  logic [2:0] lost_sync;
  logic       ref_lost_event;

  assign ref_tick = ref_phase[1];

  always_ff @(negedge FB200 or negedge watchdog_run)
    if (!watchdog_run) begin
      tick_sync <= 3'b000;
      stall     <= '0;
      ref_lost  <= 1'b0;
    end else begin
      tick_sync <= {tick_sync[1:0], ref_tick};
      if (tick_sync[2] != tick_sync[1])              stall    <= '0;
      else if (stall == 4'(WATCHDOG_CYCLES - 1))     ref_lost <= 1'b1;
      else                                           stall    <= stall + 4'd1;
    end

  always_ff @(posedge CFG_CLK or negedge rst_n)
    if (!rst_n) begin
      ref_phase    <= 2'd0;
      lost_sync    <= 3'b000;
      watchdog_run <= 1'b0;
    end else begin
      ref_phase    <= ref_phase + 2'd1;
      lost_sync    <= {lost_sync[1:0], ref_lost};
      watchdog_run <= ~lost_sync[1];
    end

  assign ref_lost_event = lost_sync[1] && !lost_sync[2];

  // SEQUENCER
  typedef enum logic [3:0] {
    ST_WAIT, ST_PRESET, ST_SEARCH, ST_FINE_CURRENT, ST_FINE_PREVIOUS, ST_FINAL_SETTLE,
    ST_ALIGN, ST_HOLD, ST_RUN, ST_BIAS_WAIT
  } state_t;

  state_t      state;
  logic [4:0]  timer;
  logic [BIAS_BITS-1:0] bias_timer;
  logic [2:0]  band, prev_band, fine_band;
  logic        search_first, search_above;
  logic [7:0]  fine_count;
  logic [7:0]  last_count;
  logic        ovf_low, ovf_high;
  logic        lock_flag, lol_flag, cal_fail, locked_once;
  logic [1:0]  good_windows;
  logic [10:0] cal_timer;

  logic        count_above, count_below, above_now;
  logic [2:0]  band_step;
  logic        at_end;
  logic        window_exact, window_miss, lock_lost, relock_now;
  logic        keep_current;

  assign count_above = meas_count > SEARCH_TARGET;
  assign count_below = meas_count < SEARCH_TARGET;
  assign above_now   = search_first ? count_above : search_above;
  assign band_step   = above_now ? band - 3'd1 : band + 3'd1;
  assign at_end      = above_now ? band == 3'd0 : band == 3'd7;

  assign window_exact = state == ST_RUN && meas_done && meas_count == LOCK_TARGET;
  assign window_miss  = state == ST_RUN && meas_done && meas_count != LOCK_TARGET;
  assign lock_lost    = (window_miss && lock_flag) || ref_lost_event;
  assign relock_now   = power_good && state != ST_BIAS_WAIT &&
                        (state == ST_WAIT || relock_request || (auto_relock && lock_lost));

  // The nearer count wins and a tie keeps the lower band
  assign keep_current = distance(fine_count, LOCK_TARGET) < distance(meas_count, LOCK_TARGET) ||
                        (distance(fine_count, LOCK_TARGET) == distance(meas_count, LOCK_TARGET) &&
                         fine_band < prev_band);

  always_ff @(posedge CFG_CLK or negedge rst_n)
    if (!rst_n) begin
      state        <= ST_WAIT;
      timer        <= '0;
      bias_timer   <= '0;
      band         <= START_BAND;
      prev_band    <= START_BAND;
      fine_band    <= START_BAND;
      search_first <= 1'b0;
      search_above <= 1'b0;
      fine_count   <= '0;
      last_count   <= '0;
      ovf_low      <= 1'b0;
      ovf_high     <= 1'b0;
      lock_flag    <= 1'b0;
      lol_flag     <= 1'b0;
      cal_fail     <= 1'b0;
      locked_once  <= 1'b0;
      good_windows <= '0;
      cal_timer    <= '0;
      meas_start   <= 1'b0;
      meas_long    <= 1'b0;
      meas_abort   <= 1'b0;
    end else begin
      meas_start <= 1'b0;
      meas_abort <= 1'b0;

      // sticky loss of lock, write 1 to clear
      if (lock_lost || (!power_good && lock_flag)) lol_flag <= 1'b1;
      else if (status_write && CFG_WDATA[1])       lol_flag <= 1'b0;

      // calibration timeout
      if ((state == ST_ALIGN || state == ST_HOLD || state == ST_RUN) && !locked_once) begin
        if (cal_timer == 11'(CAL_TIMEOUT - 1)) cal_fail  <= 1'b1;
        else                                   cal_timer <= cal_timer + 11'd1;
      end

      if (!power_good) begin
        if (state != ST_WAIT) meas_abort <= 1'b1;
        state        <= ST_WAIT;
        lock_flag    <= 1'b0;
        good_windows <= '0;

      // The ring's bias gate filter charges from VREG, so it can still be settling when power
      // good arrives. A start from WAIT therefore waits for it first, and a write of N or START
      // during that wait only updates the registers, because the search follows anyway.
      end else if (relock_now) begin
        if (state == ST_WAIT) begin
          state      <= ST_BIAS_WAIT;
          bias_timer <= BIAS_BITS'(BIAS_WAIT_CYCLES - 1);
        end else begin
          state <= ST_PRESET;
          timer <= 5'(PRESET_CYCLES - 1);
        end
        band         <= band_man ? band_manual : START_BAND;
        ovf_low      <= 1'b0;
        ovf_high     <= 1'b0;
        cal_fail     <= 1'b0;
        cal_timer    <= '0;
        locked_once  <= 1'b0;
        lock_flag    <= 1'b0;
        good_windows <= '0;
        meas_abort   <= 1'b1;

      end else begin
        if (ref_lost_event) begin
          lock_flag    <= 1'b0;
          good_windows <= '0;
        end

        case (state)
          ST_WAIT: ;

          ST_BIAS_WAIT:
            if (bias_timer != 0) begin
              bias_timer <= bias_timer - 1'b1;
            end else begin
              state <= ST_PRESET;
              timer <= 5'(PRESET_CYCLES - 1);
              band  <= band_man ? band_manual : START_BAND;
            end

          ST_PRESET:
            if (timer != 0) begin
              timer <= timer - 5'd1;
            end else if (band_man) begin
              state <= ST_ALIGN;
              timer <= 5'(ALIGN_CYCLES - 1);
            end else begin
              state        <= ST_SEARCH;
              search_first <= 1'b1;
              meas_start   <= 1'b1;
              meas_long    <= 1'b0;
            end

          // coarse search, one band a step toward the target
          ST_SEARCH:
            if (meas_done) begin
              last_count   <= meas_count;
              search_first <= 1'b0;
              if (search_first) search_above <= count_above;
              if (search_first && !count_above && !count_below) begin
                state <= ST_ALIGN;
                timer <= 5'(ALIGN_CYCLES - 1);
              end else if (!search_first && (search_above ? !count_above : !count_below)) begin
                state      <= ST_FINE_CURRENT;
                fine_band  <= band;
                meas_start <= 1'b1;
                meas_long  <= 1'b1;
              end else if (at_end) begin
                ovf_low  <= above_now;
                ovf_high <= !above_now;
                state    <= ST_ALIGN;
                timer    <= 5'(ALIGN_CYCLES - 1);
              end else begin
                prev_band  <= band;
                band       <= band_step;
                meas_start <= 1'b1;
              end
            end

          // final comparison of the last two bands
          ST_FINE_CURRENT:
            if (meas_done) begin
              last_count <= meas_count;
              fine_count <= meas_count;
              band       <= prev_band;
              state      <= ST_FINE_PREVIOUS;
              meas_start <= 1'b1;
              meas_long  <= 1'b1;
            end

          ST_FINE_PREVIOUS:
            if (meas_done) begin
              last_count <= meas_count;
              if (keep_current) begin
                band  <= fine_band;
                state <= ST_FINAL_SETTLE;
                timer <= 5'(SETTLE_CYCLES - 1);
              end else begin
                state <= ST_ALIGN;
                timer <= 5'(ALIGN_CYCLES - 1);
              end
            end

          ST_FINAL_SETTLE:
            if (timer != 0) begin
              timer <= timer - 5'd1;
            end else begin
              state <= ST_ALIGN;
              timer <= 5'(ALIGN_CYCLES - 1);
            end

          // divider held, then released with the wide PFD on one ref100 edge
          ST_ALIGN:
            if (timer != 0) begin
              timer <= timer - 5'd1;
            end else begin
              state <= ST_HOLD;
              timer <= 5'(CLR_HOLD_CYCLES - 1);
            end

          // CLR stays high after WPFD_RST falls, because the indicator reads a held wide PFD as
          // quiet and would hand over before the wide loop has pulled in
          ST_HOLD:
            if (timer != 0) begin
              timer <= timer - 5'd1;
            end else begin
              state      <= ST_RUN;
              meas_start <= 1'b1;
              meas_long  <= 1'b1;
            end

          // lock detector
          ST_RUN:
            if (meas_done) begin
              meas_start <= 1'b1;
              meas_long  <= 1'b1;
              if (window_exact) begin
                if (good_windows == 2'd1) begin
                  lock_flag   <= 1'b1;
                  locked_once <= 1'b1;
                end
                if (good_windows != 2'd2) good_windows <= good_windows + 2'd1;
              end else begin
                lock_flag    <= 1'b0;
                good_windows <= '0;
              end
            end

          default:
            state <= ST_WAIT;
        endcase
      end
    end

  // ANALOG CONTROLS
  // Decoded from the state and registered once, so the pins never glitch. FORCE_N is held low
  // outside RUN so that every relock runs wide, whatever MODE_OVR asks for.
  logic preset_q, clr_q, wpfd_rst_q, divrst_q, force_w_q, force_n_q;

  always_ff @(posedge CFG_CLK or negedge rst_n)
    if (!rst_n) begin
      preset_q   <= 1'b1;
      clr_q      <= 1'b1;
      wpfd_rst_q <= 1'b1;
      divrst_q   <= 1'b1;
      force_w_q  <= 1'b0;
      force_n_q  <= 1'b0;
    end else begin
      preset_q   <= state != ST_ALIGN && state != ST_HOLD && state != ST_RUN;
      clr_q      <= state != ST_RUN;
      wpfd_rst_q <= state != ST_HOLD && state != ST_RUN;
      divrst_q   <= state == ST_WAIT || state == ST_BIAS_WAIT || state == ST_ALIGN;
      force_w_q  <= mode_ovr[0];
      force_n_q  <= mode_ovr[1] && state == ST_RUN;
    end

  assign PRESET   = preset_q;
  assign CLR      = clr_q;
  assign WPFD_RST = wpfd_rst_q;
  assign DIVRST   = divrst_q;
  assign {SEL1, SEL0} = n_sel;
  assign {B2, B1, B0} = band;
  assign FORCE_W  = force_w_q;
  assign FORCE_N  = force_n_q;

  // STATUS
  assign LOCK         = lock_flag && !ref_lost;
  assign LOSS_OF_LOCK = lol_flag || ref_lost;
  assign CAL_FAIL     = cal_fail;

  always_comb
    case (CFG_ADDR)
      2'd0:    CFG_RDATA = {1'b0, auto_relock, band_man, mode_ovr, 1'b0, n_sel};
      2'd1:    CFG_RDATA = {5'd0, band};
      2'd2:    CFG_RDATA = {state != ST_RUN, power_good, narrow_sync[1], ovf_high, ovf_low,
                            cal_fail, lol_flag, lock_flag};
      default: CFG_RDATA = last_count;
    endcase

endmodule
