module pll_ctrl (
  input  logic       clk_ref_i,
  input  logic       rst_ni,
  input  logic       fb_i,
  input  logic       slip_i,
  input  logic       standby_req_i,

  input  logic       reg_we_i,
  input  logic [2:0] reg_addr_i,
  input  logic [7:0] reg_wdata_i,
  output logic [7:0] reg_rdata_o,

  output logic [2:0] band_o,
  output logic [1:0] range_o,
  output logic [5:0] code_o,
  output logic [4:0] n_o,
  output logic [1:0] preset_o,
  output logic       pfd_rstb_o,
  output logic       cp_en_o,
  output logic       vco_en_o,
  output logic       buf_en_o,
  output logic       div_rstb_o,
  output logic       bias_en_o,

  output logic       lock_o,
  output logic       cal_error_o,
  output logic       band_error_o
);

  `include "pll_ctrl_constants.svh"

  // sequence timing in reference cycles
  // The bias wait is 10 us: vctrl reaches vref_mid through the preset 5.85 us after bias_en at ss_hot and
  // 8.08 us at ss, -40 C with code 63 (benches/bias_settle.sp).
  localparam int unsigned BiasCycles       = 500;
  localparam int unsigned SettleCycles     = 150;
  localparam int unsigned HoldCycles       = 150;
  localparam int unsigned RingStartCycles  = 2;
  localparam int unsigned LockCycles       = 64;
  localparam int unsigned LockWindows      = 4;
  localparam int unsigned LockSlips        = 8;
  localparam int unsigned SlipIgnoreCycles = 24;

  // 14 bits hold a 2048-cycle count of fb up to 400 MHz
  localparam int unsigned CountBits = 14;
  localparam int unsigned TimerBits = $clog2(TrimCycles);
  localparam int unsigned IgnoreBits = $clog2(SlipIgnoreCycles + 3);
  localparam int unsigned WideBits  = CountBits + 6;
  localparam int unsigned AccBits   = $clog2(2 * KTarget + 2 ** CountBits) + 1;
  localparam int unsigned LossBits  = $clog2(LossWindows);
  localparam int unsigned DriftTimerBits = $clog2(TrackPeriodCycles);

  localparam logic [2:0] AddrN       = 3'd0;
  localparam logic [2:0] AddrBand    = 3'd1;
  localparam logic [2:0] AddrRange   = 3'd2;
  localparam logic [2:0] AddrCode    = 3'd3;
  localparam logic [2:0] AddrStandby = 3'd4;
  localparam logic [2:0] AddrStatus  = 3'd5;

  localparam logic [1:0] PresetLoop = 2'b00;
  localparam logic [1:0] PresetLo   = 2'b01;
  localparam logic [1:0] PresetMid  = 2'b10;
  localparam logic [1:0] PresetHi   = 2'b11;

  typedef enum logic [4:0] {
    StBias,
    StRange,
    StBand,
    StTrimLo,
    StTrimHi,
    StCode,
    StHold,
    StRelease,
    StTrack,
    StStandby,
    StWake,
    StPark,
    StDriftWake,
    StDriftCount,
    StDriftRatio,
    StDriftRelease,
    StDriftPulse
  } state_e;

  typedef enum logic [1:0] {
    MeasIdle,
    MeasSettle,
    MeasCount
  } meas_e;

  typedef enum logic [1:0] {
    BandBits,
    BandZero,
    BandNeighbour
  } band_step_e;

  state_e state_q, state_d;
  logic   clock_enable;

  // wake detector
  logic standby_req_meta_q, standby_req_q;
  logic standby_bit_q;
  logic standby_active, in_standby;

  always_ff @(posedge clk_ref_i or negedge rst_ni) begin
    if (!rst_ni) begin
      standby_req_meta_q <= 1'b0;
      standby_req_q      <= 1'b0;
    end else begin
      standby_req_meta_q <= standby_req_i;
      standby_req_q      <= standby_req_meta_q;
    end
  end

  assign standby_active = standby_req_q | standby_bit_q;
  assign in_standby     = standby_active | (state_q == StStandby);

  // The sequencer parks in StStandby before its clock stops, so every output is already safe.
  // The drift timer gives it the clock back for one burst, and a stale burst for a calibration.
  logic drift_due, quiet_q;

  assign clock_enable = !(standby_active && state_q == StStandby && !drift_due && !quiet_q);

  // bias start-up
  logic                          bias_en_q, bias_ready_q;
  logic [$clog2(BiasCycles)-1:0] bias_count_q;

  always_ff @(posedge clk_ref_i or negedge rst_ni) begin
    if (!rst_ni) begin
      bias_en_q    <= 1'b0;
      bias_ready_q <= 1'b0;
      bias_count_q <= '0;
    end else begin
      bias_en_q <= 1'b1;
      if (bias_en_q && !bias_ready_q) begin
        bias_count_q <= bias_count_q + 1'b1;
        bias_ready_q <= (bias_count_q == BiasCycles - 1);
      end
    end
  end

  // register write path, on the free clock
  logic [4:0] n_q;
  logic [2:0] band_q;
  logic [1:0] range_q;
  logic [5:0] code_q;
  logic       n_refused_q, recalibrate_q, track_bit_q;

  logic       n_write, n_accept, band_write, range_write, code_write, standby_write;
  logic       seq_band_load, seq_range_load, seq_code_load, search_start;
  logic [2:0] seq_band;
  logic [1:0] seq_range;
  logic [5:0] seq_code;

  assign n_write       = reg_we_i && reg_addr_i == AddrN;
  assign n_accept      = n_write && reg_wdata_i >= NMin && reg_wdata_i <= NMax;
  assign band_write    = reg_we_i && reg_addr_i == AddrBand;
  assign range_write   = reg_we_i && reg_addr_i == AddrRange;
  assign code_write    = reg_we_i && reg_addr_i == AddrCode;
  assign standby_write = reg_we_i && reg_addr_i == AddrStandby;

  always_ff @(posedge clk_ref_i or negedge rst_ni) begin
    if (!rst_ni) begin
      n_q           <= 5'(NMax);
      band_q        <= '0;
      range_q       <= '0;
      code_q        <= 6'(CodeDefault);
      standby_bit_q <= 1'b0;
      track_bit_q   <= 1'b0;
      n_refused_q   <= 1'b0;
      recalibrate_q <= 1'b0;
    end else begin
      if (n_write) begin
        n_refused_q <= !n_accept;
        if (n_accept) begin
          n_q <= reg_wdata_i[4:0];
        end
      end

      if (band_write) begin
        band_q <= reg_wdata_i[2:0];
      end else if (seq_band_load) begin
        band_q <= seq_band;
      end

      if (range_write) begin
        range_q <= reg_wdata_i[1:0];
      end else if (seq_range_load) begin
        range_q <= seq_range;
      end

      if (code_write) begin
        code_q <= reg_wdata_i[5:0];
      end else if (seq_code_load) begin
        code_q <= seq_code;
      end

      if (standby_write) begin
        track_bit_q   <= reg_wdata_i[1];
        standby_bit_q <= reg_wdata_i[0];
      end

      // Every accepted N restarts the search, and a code written in standby voids the fast relock.
      if (n_accept || (in_standby && (band_write || range_write || code_write))) begin
        recalibrate_q <= 1'b1;
      end else if (search_start) begin
        recalibrate_q <= 1'b0;
      end
    end
  end

  // fb count
  logic [CountBits-1:0] fb_gray, fb_gray_meta_q, fb_gray_sync_q, fb_decoded, fb_count_q, fb_count;

  pll_ctrl_gray_counter #(
    .Width (CountBits)
  ) u_fb_counter (
    .clk_i  (fb_i),
    .rst_ni (rst_ni),
    .gray_o (fb_gray)
  );

  // Sample on the falling edge, away from the fb edges of a locked loop, so a window reads exactly.
  always_ff @(negedge clk_ref_i or negedge rst_ni) begin
    if (!rst_ni) begin
      fb_gray_meta_q <= '0;
      fb_gray_sync_q <= '0;
    end else if (clock_enable) begin
      fb_gray_meta_q <= fb_gray;
      fb_gray_sync_q <= fb_gray_meta_q;
    end
  end

  // gray to binary
  always_comb begin
    fb_decoded = fb_gray_sync_q;
    for (int level = 0; level < $clog2(CountBits); level++) begin
      fb_decoded = fb_decoded ^ (fb_decoded >> (1 << level));
    end
  end

  // The decoded count is registered on the rising edge so that the trim arithmetic behind it has
  // a whole cycle. Each sample therefore reaches the sequencer 2.5 cycles after it was taken.
  always_ff @(posedge clk_ref_i or negedge rst_ni) begin
    if (!rst_ni) begin
      fb_count_q <= '0;
    end else if (clock_enable) begin
      fb_count_q <= fb_decoded;
    end
  end

  assign fb_count = fb_count_q;

  // slip synchroniser
  logic slip_meta_q, slip_q, slip_clear;

  assign slip_clear = (state_q == StWake) || (state_q == StRelease);

  always_ff @(posedge clk_ref_i or negedge rst_ni) begin
    if (!rst_ni) begin
      slip_meta_q <= 1'b0;
      slip_q      <= 1'b0;
    end else if (clock_enable) begin
      slip_meta_q <= slip_i && !slip_clear;
      slip_q      <= slip_meta_q && !slip_clear;
    end
  end

  // sequencer state
  meas_e                      meas_q, meas_d;
  logic                       meas_long_q, meas_long_d;
  logic [TimerBits-1:0]       timer_q, timer_d;
  logic [CountBits-1:0]       start_q, start_d;
  logic [1:0]                 range_trial_q, range_trial_d;
  band_step_e                 band_step_q, band_step_d;
  logic [2:0]                 search_band_q, search_band_d;
  logic [2:0]                 search_bit_q, search_bit_d;
  logic                       search_found_q, search_found_d;
  logic [CountBits-1:0]       search_result_q, search_result_d;
  logic [2:0]                 trial_band_q, trial_band_d;
  logic                       trim_stepped_q, trim_stepped_d;
  logic [CountBits-1:0]       count_lo_q, count_lo_d;
  logic [2:0]                 chosen_band_q, chosen_band_d;
  logic [CountBits-1:0]       chosen_lo_q, chosen_lo_d;
  logic signed [CountBits:0]  chosen_d_q, chosen_d_d;
  logic [AccBits-1:0]         acc_q, acc_d;
  logic [6:0]                 quotient_q, quotient_d;
  logic [2:0]                 streak_q, streak_d;
  logic [3:0]                 slip_count_q, slip_count_d;
  logic [IgnoreBits-1:0]      slip_ignore_q, slip_ignore_d;
  logic                       fast_q, fast_d;
  logic                       window_open_q, window_open_d;
  logic                       lock_q, lock_d;
  logic                       cal_error_q, cal_error_d;
  logic                       band_error_q, band_error_d;
  logic                       calibrated_q, calibrated_d;
  logic                       quiet_d;
  logic                       ring_en_q, ring_en_d;
  logic                       buf_en_q, buf_en_d;
  logic                       div_run_q, div_run_d;
  logic                       div_count_q, div_count_d;
  logic                       close_q, close_d;
  logic [1:0]                 preset_q, preset_d;
  logic                       locked_once_q, locked_once_d;
  logic [LossBits-1:0]        loss_windows_q, loss_windows_d;
  logic                       drift_up_q, drift_up_d;
  logic                       drift_ratio_q, drift_ratio_d;
  logic signed [WideBits-1:0] tracked_q, tracked_d;

  // sequencer
  logic [CountBits-1:0]      window_count;
  logic                      meas_done, start_measure, start_long, restart;
  logic                      neighbour_ready, trim_begin, code_begin;
  logic [2:0]                trim_begin_band, found_band;
  logic                      found;
  logic [CountBits-1:0]      found_result;
  logic signed [CountBits:0] trim_d;
  logic signed [WideBits-1:0] offset, chosen_offset, chord_d;
  logic                      lock_point_ok, step_up, counted_slip;
  logic [4:0]                slips;
  logic signed [CountBits:0] lock_error;
  logic                      drift_state, drift_stale, in_window;

  function automatic logic [CountBits-1:0] distance(input logic [CountBits-1:0] count);
    distance = (count >= SearchCycles) ? count - SearchCycles : SearchCycles - count;
  endfunction

  assign window_count = fb_count - start_q;

  always_comb begin
    state_d         = state_q;
    meas_d          = meas_q;
    meas_long_d     = meas_long_q;
    timer_d         = timer_q;
    start_d         = start_q;
    range_trial_d   = range_trial_q;
    band_step_d     = band_step_q;
    search_band_d   = search_band_q;
    search_bit_d    = search_bit_q;
    search_found_d  = search_found_q;
    search_result_d = search_result_q;
    trial_band_d    = trial_band_q;
    trim_stepped_d  = trim_stepped_q;
    count_lo_d      = count_lo_q;
    chosen_band_d   = chosen_band_q;
    chosen_lo_d     = chosen_lo_q;
    chosen_d_d      = chosen_d_q;
    acc_d           = acc_q;
    quotient_d      = quotient_q;
    streak_d        = streak_q;
    slip_count_d    = slip_count_q;
    slip_ignore_d   = slip_ignore_q;
    fast_d          = fast_q;
    window_open_d   = window_open_q;
    lock_d          = lock_q;
    cal_error_d     = cal_error_q;
    band_error_d    = band_error_q;
    calibrated_d    = calibrated_q;
    quiet_d         = quiet_q;
    ring_en_d       = ring_en_q;
    buf_en_d        = buf_en_q;
    div_run_d       = div_run_q;
    div_count_d     = div_count_q;
    close_d         = close_q;
    preset_d        = preset_q;
    locked_once_d   = locked_once_q;
    loss_windows_d  = loss_windows_q;
    drift_up_d      = drift_up_q;
    drift_ratio_d   = drift_ratio_q;
    tracked_d       = tracked_q;

    seq_band_load   = 1'b0;
    seq_band        = band_q;
    seq_range_load  = 1'b0;
    seq_range       = range_q;
    seq_code_load   = 1'b0;
    seq_code        = code_q;
    search_start    = 1'b0;

    meas_done       = 1'b0;
    start_measure   = 1'b0;
    start_long      = 1'b0;
    restart         = 1'b0;
    neighbour_ready = 1'b0;
    trim_begin      = 1'b0;
    trim_begin_band = chosen_band_q;
    code_begin      = 1'b0;
    found           = search_found_q;
    found_band      = search_band_q;
    found_result    = search_result_q;
    counted_slip    = 1'b0;
    slips           = '0;
    lock_error      = '0;

    // trim arithmetic
    drift_state   = (state_q == StDriftWake) || (state_q == StDriftCount) || (state_q == StDriftRatio) ||
                    (state_q == StDriftRelease) || (state_q == StDriftPulse);
    chosen_offset = ChordScale * ($signed(WideBits'(TrimCycles)) - $signed({1'b0, chosen_lo_q}));
    trim_d        = $signed({1'b0, window_count}) - $signed({1'b0, count_lo_q});

    // In a drift burst the trim's window test judges the tracked lock point, as trim.track_stale does.
    // tracked_q starts from the calibration's offset and moves by track_step(N) with every pulse, which
    // needs no multiplier because N cannot change without voiding the calibration. Tracking stops at the
    // first pulse that leaves the window, so it stays within one step of it.
    offset        = drift_state ? tracked_q :
                                  ChordScale * ($signed(WideBits'(TrimCycles)) - $signed({1'b0, count_lo_q}));
    chord_d       = drift_state ? WideBits'(chosen_d_q) : WideBits'(trim_d);
    in_window     = (offset >= LockLowMultiple * chord_d) && (offset <= LockHighMultiple * chord_d);
    lock_point_ok = (trim_d >= $signed(DFloor)) && in_window;
    step_up       = offset > LockHighMultiple * chord_d;
    drift_stale   = !in_window;

    // settle, then count one window
    unique case (meas_q)
      MeasSettle: begin
        if (timer_q == '0) begin
          meas_d  = MeasCount;
          timer_d = meas_long_q ? TimerBits'(TrimCycles - 1) : TimerBits'(SearchCycles - 1);
          start_d = fb_count;
        end else begin
          timer_d = timer_q - 1'b1;
        end
      end
      MeasCount: begin
        if (timer_q == '0) begin
          meas_done = 1'b1;
          meas_d    = MeasIdle;
        end else begin
          timer_d = timer_q - 1'b1;
        end
      end
      default: ;
    endcase

    if (state_q == StPark) begin
      // The ring, buffer and divider stop half a cycle after the detector and the pump, so an fb edge
      // that lags its reference edge still ends that cycle's up pulse.
      state_d       = StStandby;
      ring_en_d     = 1'b0;
      buf_en_d      = 1'b0;
      div_run_d     = 1'b0;
      drift_ratio_d = 1'b0;
    end else if (state_q == StStandby) begin
      if (!standby_active) begin
        if (recalibrate_q || !calibrated_q) begin
          restart = 1'b1;
        end else begin
          state_d   = StWake;
          ring_en_d = 1'b1;
          buf_en_d  = 1'b1;
          timer_d   = TimerBits'(RingStartCycles - 1);
        end
      end else if (quiet_q && !recalibrate_q) begin
        // calibration in standby, with clk_out quiet
        restart = 1'b1;
      end else if (quiet_q) begin
        quiet_d = 1'b0;
      end else if (drift_due) begin
        // drift burst: the ring alone, clk_out stays quiet
        state_d   = StDriftWake;
        ring_en_d = 1'b1;
        timer_d   = TimerBits'(TrackWakeCycles - 1);
      end
    end else if (drift_state && !standby_active && state_q != StDriftPulse) begin
      // an exit parks at once, unless the pulse is under way
      state_d     = StPark;
      div_count_d = 1'b0;
    end else if (drift_state) begin
      unique case (state_q)
        StDriftWake: begin
          if (timer_q == '0) begin
            state_d     = StDriftCount;
            div_count_d = 1'b1;
            start_d     = fb_count;
            timer_d     = TimerBits'(TrackCountCycles + 2);
          end else begin
            timer_d = timer_q - 1'b1;
          end
        end

        // The divider runs at N from a falling edge, and the count holds the fb edges up to the sample
        // of the falling edge TrackCountCycles later, which reaches the sequencer 2.5 cycles after it.
        StDriftCount: begin
          if (timer_q == '0) begin
            state_d     = StDriftRatio;
            div_count_d = 1'b0;
            drift_up_d  = window_count < TrackCountCycles;
          end else begin
            timer_d = timer_q - 1'b1;
          end
        end

        // the divider has been in reset for half a cycle
        StDriftRatio: begin
          state_d       = StDriftRelease;
          drift_ratio_d = 1'b1;
        end

        StDriftRelease: begin
          state_d   = StDriftPulse;
          div_run_d = 1'b1;
          close_d   = 1'b1;
          tracked_d = drift_up_q ? tracked_q + WideBits'(track_step(n_q)) :
                                   tracked_q - WideBits'(track_step(n_q));
        end

        // The pulse runs from this edge's reference edge to its fb edge. A tracked point that has left the
        // window is calibrated again in standby once the burst has parked, so that the exit stays fast.
        default: begin
          state_d = StPark;
          close_d = 1'b0;
          if (drift_stale) begin
            calibrated_d = 1'b0;
            quiet_d      = track_bit_q;
          end
        end
      endcase
    end else if (standby_active && !(quiet_q && !recalibrate_q)) begin
      // standby entry: the detector and the pump stop on the next falling edge
      state_d  = StPark;
      quiet_d  = 1'b0;
      meas_d   = MeasIdle;
      close_d  = 1'b0;
      preset_d = PresetLoop;
      lock_d   = 1'b0;
    end else if (recalibrate_q) begin
      restart = 1'b1;
    end else begin
      unique case (state_q)
        StBias: begin
          if (bias_ready_q) begin
            state_d        = StRange;
            ring_en_d      = 1'b1;
            buf_en_d       = 1'b1;
            div_run_d      = 1'b1;
            preset_d       = PresetHi;
            range_trial_d  = '0;
            seq_range_load = 1'b1;
            seq_range      = '0;
            seq_band_load  = 1'b1;
            seq_band       = 3'(RangeBand);
            start_measure  = 1'b1;
          end
        end

        StRange: begin
          if (meas_done) begin
            if (window_count >= RangeTarget || range_trial_q == 2'(Ranges - 1)) begin
              state_d        = StBand;
              preset_d       = PresetMid;
              band_step_d    = BandBits;
              search_band_d  = '0;
              search_bit_d   = 3'b100;
              search_found_d = 1'b0;
              trial_band_d   = 3'b100;
              seq_band_load  = 1'b1;
              seq_band       = 3'b100;
            end else begin
              range_trial_d  = range_trial_q + 1'b1;
              seq_range_load = 1'b1;
              seq_range      = range_trial_q + 1'b1;
            end
            start_measure = 1'b1;
          end
        end

        StBand: begin
          if (meas_done) begin
            unique case (band_step_q)
              BandBits: begin
                if (window_count < SearchCycles) begin
                  found        = 1'b1;
                  found_band   = trial_band_q;
                  found_result = window_count;
                end
                if (search_bit_q != 3'b001) begin
                  search_bit_d  = search_bit_q >> 1;
                  trial_band_d  = found_band | (search_bit_q >> 1);
                  seq_band_load = 1'b1;
                  seq_band      = found_band | (search_bit_q >> 1);
                  start_measure = 1'b1;
                end else if (!found) begin
                  // band 0 is never tried by the bits, so count it here
                  band_step_d   = BandZero;
                  trial_band_d  = found_band;
                  seq_band_load = 1'b1;
                  seq_band      = found_band;
                  start_measure = 1'b1;
                end else begin
                  neighbour_ready = 1'b1;
                end
              end
              BandZero: begin
                found           = 1'b1;
                found_result    = window_count;
                neighbour_ready = 1'b1;
              end
              default: begin
                trim_begin      = 1'b1;
                trim_begin_band = (distance(window_count) < distance(search_result_q)) ?
                                  trial_band_q : search_band_q;
              end
            endcase

            search_found_d  = found;
            search_band_d   = found_band;
            search_result_d = found_result;

            // neighbour on the other side of the target
            if (neighbour_ready) begin
              if (found_result < SearchCycles && found_band != 3'(Bands - 1)) begin
                band_step_d   = BandNeighbour;
                trial_band_d  = found_band + 1'b1;
                seq_band_load = 1'b1;
                seq_band      = found_band + 1'b1;
                start_measure = 1'b1;
              end else if (found_result >= SearchCycles && found_band != '0) begin
                band_step_d   = BandNeighbour;
                trial_band_d  = found_band - 1'b1;
                seq_band_load = 1'b1;
                seq_band      = found_band - 1'b1;
                start_measure = 1'b1;
              end else begin
                trim_begin      = 1'b1;
                trim_begin_band = found_band;
              end
            end
          end
        end

        StTrimLo: begin
          if (meas_done) begin
            state_d       = StTrimHi;
            count_lo_d    = window_count;
            preset_d      = PresetHi;
            start_measure = 1'b1;
            start_long    = 1'b1;
          end
        end

        StTrimHi: begin
          if (meas_done) begin
            if (!trim_stepped_q) begin
              chosen_band_d = trial_band_q;
              chosen_lo_d   = count_lo_q;
              chosen_d_d    = trim_d;
              if (trim_d >= $signed(DFloor) && !lock_point_ok) begin
                // one band toward the lock point
                if (step_up ? trial_band_q != 3'(Bands - 1) : trial_band_q != '0) begin
                  state_d        = StTrimLo;
                  trim_stepped_d = 1'b1;
                  trial_band_d   = step_up ? trial_band_q + 1'b1 : trial_band_q - 1'b1;
                  seq_band_load  = 1'b1;
                  seq_band       = step_up ? trial_band_q + 1'b1 : trial_band_q - 1'b1;
                  preset_d       = PresetLo;
                  start_measure  = 1'b1;
                  start_long     = 1'b1;
                end else begin
                  band_error_d = 1'b1;
                  code_begin   = 1'b1;
                end
              end else begin
                code_begin = 1'b1;
              end
            end else begin
              if (lock_point_ok) begin
                chosen_band_d = trial_band_q;
                chosen_lo_d   = count_lo_q;
                chosen_d_d    = trim_d;
              end else begin
                band_error_d  = 1'b1;
                seq_band_load = 1'b1;
                seq_band      = chosen_band_q;
              end
              code_begin = 1'b1;
            end
          end
        end

        StCode: begin
          // round(KTarget / d) as the count of 2d that fit in 2 KTarget + d
          if (chosen_d_q < $signed(DFloor)) begin
            cal_error_d   = 1'b1;
            seq_code_load = 1'b1;
            seq_code      = 6'(CodeDefault);
            state_d       = StHold;
          end else if (acc_q >= AccBits'(2 * chosen_d_q) && quotient_q <= 7'(CodeMax)) begin
            acc_d      = acc_q - AccBits'(2 * chosen_d_q);
            quotient_d = quotient_q + 1'b1;
          end else begin
            seq_code_load = 1'b1;
            state_d       = StHold;
            if (quotient_q < 7'(CodeMin)) begin
              cal_error_d = 1'b1;
              seq_code    = 6'(CodeMin);
            end else if (quotient_q > 7'(CodeMax)) begin
              cal_error_d = 1'b1;
              seq_code    = 6'(CodeMax);
            end else begin
              seq_code = quotient_q[5:0];
            end
          end

          // Nearest preset, with the divider held in reset. The hold counts one cycle more because
          // the preset reaches the pump on the falling edge after this one.
          if (state_d == StHold) begin
            div_run_d = 1'b0;
            timer_d   = TimerBits'(HoldCycles);
            if (chosen_offset < PresetLoMultiple * WideBits'(chosen_d_q)) begin
              preset_d = PresetLo;
            end else if (chosen_offset < PresetMidMultiple * WideBits'(chosen_d_q)) begin
              preset_d = PresetMid;
            end else begin
              preset_d = PresetHi;
            end
          end
        end

        StHold: begin
          if (timer_q == '0 && quiet_q && standby_active) begin
            // a calibration in standby parks instead of releasing, and tracking goes on from its result
            state_d      = StPark;
            preset_d     = PresetLoop;
            calibrated_d = !(cal_error_q || band_error_q);
            // vctrl is left at the preset, not at the lock point, so tracking starts from the preset
            tracked_d    = (preset_q == PresetLo)  ? '0 :
                           (preset_q == PresetMid) ? (ChordScale / 2) * WideBits'(chosen_d_q) :
                                                     ChordScale * WideBits'(chosen_d_q);
            quiet_d      = 1'b0;
          end else if (timer_q == '0) begin
            state_d   = StRelease;
            div_run_d = 1'b1;
          end else begin
            timer_d = timer_q - 1'b1;
          end
        end

        StWake: begin
          if (timer_q == '0) begin
            state_d   = StRelease;
            div_run_d = 1'b1;
            fast_d    = 1'b1;
          end else begin
            timer_d = timer_q - 1'b1;
          end
        end

        // The divider was released on the last rising edge, and the loop closes on the next falling one.
        StRelease: begin
          state_d       = StTrack;
          close_d       = 1'b1;
          preset_d      = PresetLoop;
          calibrated_d  = 1'b1;
          timer_d       = TimerBits'(1);
          window_open_d = 1'b0;
          streak_d      = '0;
          slip_count_d  = '0;
          loss_windows_d = '0;
          if (!fast_q) begin
            tracked_d = chosen_offset;
          end
          // the synchroniser's two cycles are ignored as well
          slip_ignore_d = fast_q ? IgnoreBits'(SlipIgnoreCycles + 2) : '0;
        end

        StTrack: begin
          if (slip_ignore_q != '0) begin
            slip_ignore_d = slip_ignore_q - 1'b1;
          end
          counted_slip = slip_q && slip_ignore_q == '0;
          slips        = slip_count_q + counted_slip;
          if (slips >= LockSlips) begin
            lock_d   = 1'b0;
            streak_d = '0;
          end
          slip_count_d = (slips >= LockSlips) ? 4'(LockSlips) : slips[3:0];

          if (!window_open_q) begin
            // The first window opens on the sample of the falling edge half a cycle after the
            // divider's release. The divider's first fb edge comes about a cycle after the release,
            // so the window holds it and exactly 64 edges of a locked loop.
            if (timer_q == '0) begin
              window_open_d = 1'b1;
              timer_d       = TimerBits'(LockCycles - 1);
              start_d       = fb_count;
              slip_count_d  = '0;
            end else begin
              timer_d = timer_q - 1'b1;
            end
          end else if (timer_q == '0) begin
            // end of a lock window
            lock_error   = $signed({1'b0, window_count}) - $signed((CountBits + 1)'(LockCycles));
            timer_d      = TimerBits'(LockCycles - 1);
            start_d      = fb_count;
            slip_count_d = '0;
            if (lock_d) begin
              if (lock_error >= 2 || lock_error <= -2) begin
                lock_d   = 1'b0;
                streak_d = '0;
              end
            end else if (lock_error == 0 && slips == '0) begin
              streak_d = streak_q + 1'b1;
              if (streak_q + 1 >= (fast_q ? 1 : LockWindows)) begin
                lock_d        = 1'b1;
                fast_d        = 1'b0;
                streak_d      = '0;
                locked_once_d = 1'b1;
              end
            end else begin
              streak_d = '0;
            end

            // lasting loss of lock
            if (lock_d) begin
              loss_windows_d = '0;
            end else if (locked_once_q) begin
              if (loss_windows_q == LossBits'(LossWindows - 1)) begin
                restart = 1'b1;
              end else begin
                loss_windows_d = loss_windows_q + 1'b1;
              end
            end
          end else begin
            timer_d = timer_q - 1'b1;
          end
        end

        default: ;
      endcase
    end

    if (trim_begin) begin
      state_d        = StTrimLo;
      trim_stepped_d = 1'b0;
      trial_band_d   = trim_begin_band;
      seq_band_load  = 1'b1;
      seq_band       = trim_begin_band;
      preset_d       = PresetLo;
      start_measure  = 1'b1;
      start_long     = 1'b1;
    end

    if (code_begin) begin
      state_d    = StCode;
      acc_d      = AccBits'(2 * KTarget) + AccBits'(chosen_d_d);
      quotient_d = '0;
    end

    if (start_measure) begin
      meas_d      = MeasSettle;
      meas_long_d = start_long;
      timer_d     = TimerBits'(SettleCycles - 1);
    end

    if (restart) begin
      state_d      = StBias;
      search_start = 1'b1;
      meas_d       = MeasIdle;
      close_d      = 1'b0;
      preset_d     = PresetLoop;
      lock_d       = 1'b0;
      fast_d       = 1'b0;
      cal_error_d  = 1'b0;
      band_error_d = 1'b0;
      calibrated_d = 1'b0;
      locked_once_d  = 1'b0;
      loss_windows_d = '0;
      tracked_d      = '0;
    end

    // An exit during a calibration in standby lets it go on to its release with the buffer on.
    if (quiet_q && !standby_active) begin
      quiet_d  = 1'b0;
      buf_en_d = ring_en_d;
    end
    if (quiet_d) begin
      buf_en_d = 1'b0;
    end

    if (!clock_enable) begin
      seq_band_load  = 1'b0;
      seq_range_load = 1'b0;
      seq_code_load  = 1'b0;
      search_start   = 1'b0;
    end
  end

  always_ff @(posedge clk_ref_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q         <= StBias;
      meas_q          <= MeasIdle;
      meas_long_q     <= 1'b0;
      timer_q         <= '0;
      start_q         <= '0;
      range_trial_q   <= '0;
      band_step_q     <= BandBits;
      search_band_q   <= '0;
      search_bit_q    <= '0;
      search_found_q  <= 1'b0;
      search_result_q <= '0;
      trial_band_q    <= '0;
      trim_stepped_q  <= 1'b0;
      count_lo_q      <= '0;
      chosen_band_q   <= '0;
      chosen_lo_q     <= '0;
      chosen_d_q      <= '0;
      acc_q           <= '0;
      quotient_q      <= '0;
      streak_q        <= '0;
      slip_count_q    <= '0;
      slip_ignore_q   <= '0;
      fast_q          <= 1'b0;
      window_open_q   <= 1'b0;
      lock_q          <= 1'b0;
      cal_error_q     <= 1'b0;
      band_error_q    <= 1'b0;
      calibrated_q    <= 1'b0;
      quiet_q         <= 1'b0;
      ring_en_q       <= 1'b0;
      buf_en_q        <= 1'b0;
      div_run_q       <= 1'b0;
      div_count_q     <= 1'b0;
      close_q         <= 1'b0;
      preset_q        <= PresetLoop;
      locked_once_q   <= 1'b0;
      loss_windows_q  <= '0;
      drift_up_q      <= 1'b0;
      drift_ratio_q   <= 1'b0;
      tracked_q       <= '0;
    end else if (clock_enable) begin
      state_q         <= state_d;
      meas_q          <= meas_d;
      meas_long_q     <= meas_long_d;
      timer_q         <= timer_d;
      start_q         <= start_d;
      range_trial_q   <= range_trial_d;
      band_step_q     <= band_step_d;
      search_band_q   <= search_band_d;
      search_bit_q    <= search_bit_d;
      search_found_q  <= search_found_d;
      search_result_q <= search_result_d;
      trial_band_q    <= trial_band_d;
      trim_stepped_q  <= trim_stepped_d;
      count_lo_q      <= count_lo_d;
      chosen_band_q   <= chosen_band_d;
      chosen_lo_q     <= chosen_lo_d;
      chosen_d_q      <= chosen_d_d;
      acc_q           <= acc_d;
      quotient_q      <= quotient_d;
      streak_q        <= streak_d;
      slip_count_q    <= slip_count_d;
      slip_ignore_q   <= slip_ignore_d;
      fast_q          <= fast_d;
      window_open_q   <= window_open_d;
      lock_q          <= lock_d;
      cal_error_q     <= cal_error_d;
      band_error_q    <= band_error_d;
      calibrated_q    <= calibrated_d;
      quiet_q         <= quiet_d;
      ring_en_q       <= ring_en_d;
      buf_en_q        <= buf_en_d;
      div_run_q       <= div_run_d;
      div_count_q     <= div_count_d;
      close_q         <= close_d;
      preset_q        <= preset_d;
      locked_once_q   <= locked_once_d;
      loss_windows_q  <= loss_windows_d;
      drift_up_q      <= drift_up_d;
      drift_ratio_q   <= drift_ratio_d;
      tracked_q       <= tracked_d;
    end
  end

  // Drift timer, on the free clock, counting the cycles parked in standby. A burst keeps the ring and
  // divider on for 43 cycles, so one every TrackPeriodCycles adds at most about 28 uW, and its one pulse
  // still follows about 14 MHz of drift a millisecond, far more than the ring drifts with temperature.
  // The count compares the phase of the 32nd fb edge with a falling edge, so it resolves time, and over
  // 32 cycles a restart error of 1 ns biases it by less than one pulse's step.
  logic                      drift_enabled;
  logic [DriftTimerBits-1:0] drift_timer_q;

  assign drift_enabled = track_bit_q && calibrated_q && !recalibrate_q;
  assign drift_due     = drift_enabled && state_q == StStandby &&
                         drift_timer_q == DriftTimerBits'(TrackPeriodCycles - 1);

  always_ff @(posedge clk_ref_i or negedge rst_ni) begin
    if (!rst_ni) begin
      drift_timer_q <= '0;
    end else if (!drift_enabled || state_q != StStandby || drift_due) begin
      drift_timer_q <= '0;
    end else begin
      drift_timer_q <= drift_timer_q + 1'b1;
    end
  end

  // outputs launched on the falling edge
  logic       loop_closed_q, div_count_out_q;
  logic [1:0] preset_out_q;

  always_ff @(negedge clk_ref_i or negedge rst_ni) begin
    if (!rst_ni) begin
      loop_closed_q   <= 1'b0;
      preset_out_q    <= PresetLoop;
      div_count_out_q <= 1'b0;
    end else begin
      loop_closed_q   <= close_q;
      preset_out_q    <= preset_q;
      div_count_out_q <= div_count_q;
    end
  end

  // divide ratio of a drift pulse
  logic [4:0] drift_n;

  assign drift_n = drift_up_q ? n_q + 5'(TrackPulseCycles) : n_q - 5'(TrackPulseCycles);

  // register read
  always_comb begin
    unique case (reg_addr_i)
      AddrN:       reg_rdata_o = {3'b000, n_q};
      AddrBand:    reg_rdata_o = {5'b00000, band_q};
      AddrRange:   reg_rdata_o = {6'b000000, range_q};
      AddrCode:    reg_rdata_o = {2'b00, code_q};
      AddrStandby: reg_rdata_o = {6'b000000, track_bit_q, standby_bit_q};
      AddrStatus:  reg_rdata_o = {4'b0000, n_refused_q, band_error_q, cal_error_q, lock_q};
      default:     reg_rdata_o = '0;
    endcase
  end

  assign band_o       = band_q;
  assign range_o      = range_q;
  assign code_o       = code_q;
  assign n_o          = drift_ratio_q ? drift_n : n_q;
  assign preset_o     = preset_out_q;
  assign pfd_rstb_o   = loop_closed_q;
  assign cp_en_o      = loop_closed_q;
  assign vco_en_o     = ring_en_q;
  assign buf_en_o     = buf_en_q;
  assign div_rstb_o   = div_run_q | div_count_out_q;
  assign bias_en_o    = bias_en_q;
  assign lock_o       = lock_q;
  assign cal_error_o  = cal_error_q;
  assign band_error_o = band_error_q;

endmodule
