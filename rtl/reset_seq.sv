// Start-up, search, acquisition and relock sequence of the loop.
module reset_seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        relock,          // one cycle, band held
  input  logic        full_search,     // one cycle
  input  logic        override,        // band from the register, no search
  input  logic [7:0]  bias_wait,
  input  logic [9:0]  pump_wait,
  input  logic        div16_seen,
  input  logic        search_done,
  input  logic        search_out_of_range,
  input  logic        window_done,
  input  logic        window_timeout,
  input  logic        window_busy,
  input  logic        lock_ready,
  input  logic        lock_lost,
  output logic [2:0]  state,
  output logic        bias_en,
  output logic        hold,
  output logic        loop_en,
  output logic        div_rstb,
  output logic        search_start,
  output logic        window_start,
  output logic        detect_enable,
  output logic        cal_done,
  output logic        fail,
  output logic [1:0]  fail_cause,
  output logic        lol_event,       // one cycle, sets the sticky flag
  output logic [15:0] lock_time
);

  localparam logic [2:0] OFF = 3'd0, BIAS_WAIT = 3'd1, SEARCH = 3'd2, ACQUIRE = 3'd3,
                         LOCKED = 3'd4, RELOCK = 3'd5, FAIL = 3'd6;

  localparam logic [1:0] NO_OSCILLATION = 2'd1, OUT_OF_RANGE = 2'd2, NO_LOCK = 2'd3;

  localparam logic [2:0] ACQUIRE_WINDOWS = 3'd4;
  localparam logic [1:0] ATTEMPTS        = 2'd3;

  logic [7:0] bias_count;
  logic [9:0] pump_count;
  logic       pump_ready;
  logic       oscillating;
  logic       searched;         // band chosen, waiting for the pump
  logic       arming;           // first ACQUIRE cycle, divider held
  logic [2:0] windows;
  logic [1:0] attempts;
  logic       ever_locked;
  logic       loop_en_rise;     // loop_en as decided on the rising edge

  assign pump_ready = pump_count >= pump_wait;

  // STATE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= OFF;
      bias_count   <= 8'd0;
      pump_count   <= 10'd0;
      oscillating  <= 1'b0;
      searched     <= 1'b0;
      arming       <= 1'b0;
      windows      <= 3'd0;
      attempts     <= 2'd0;
      ever_locked  <= 1'b0;
      search_start <= 1'b0;
      window_start <= 1'b0;
      cal_done     <= 1'b0;
      fail_cause   <= 2'd0;
      lol_event    <= 1'b0;
      lock_time    <= 16'd0;
    end else begin
      search_start <= 1'b0;
      window_start <= 1'b0;
      lol_event    <= 1'b0;

      // Pump reference and lock time run from bias_en
      if (state != OFF && pump_count != 10'h3ff)
        pump_count <= pump_count + 10'd1;
      if (state != OFF && !ever_locked && lock_time != 16'hffff)
        lock_time <= lock_time + 16'd1;

      if (!enable) begin
        state       <= OFF;
        pump_count  <= 10'd0;
        lock_time   <= 16'd0;
        ever_locked <= 1'b0;
        cal_done    <= 1'b0;
        fail_cause  <= 2'd0;
        attempts    <= 2'd0;
      end else begin
        case (state)
          OFF: begin
            state       <= BIAS_WAIT;
            bias_count  <= 8'd0;
            oscillating <= 1'b0;
          end

          BIAS_WAIT: begin
            bias_count <= bias_count + 8'd1;
            if (div16_seen)
              oscillating <= 1'b1;
            if (bias_count + 8'd1 >= bias_wait) begin
              if (oscillating || div16_seen) begin
                state        <= SEARCH;
                searched     <= override;
                search_start <= !override;
              end else begin
                state      <= FAIL;
                fail_cause <= NO_OSCILLATION;
              end
            end
          end

          SEARCH: begin
            if (search_done && search_out_of_range) begin
              state      <= FAIL;
              fail_cause <= OUT_OF_RANGE;
            end else begin
              if (search_done)
                searched <= 1'b1;

              // The loop must never start on a pump reference that is still settling.
              if ((searched || search_done) && pump_ready) begin
                state    <= ACQUIRE;
                arming   <= 1'b1;
                windows  <= 3'd0;
                cal_done <= 1'b1;
              end
            end
          end

          ACQUIRE: begin
            arming <= 1'b0;

            // A window that spans the divider reset is restarted, so the first count is clean.
            if (arming || (!window_busy && !window_start))
              window_start <= 1'b1;
            if (window_done && !arming)
              windows <= windows + 3'd1;

            if (!arming && lock_ready) begin
              state       <= LOCKED;
              ever_locked <= 1'b1;
              attempts    <= 2'd0;
            end else if (!arming && (window_timeout || (window_done && windows + 3'd1 >= ACQUIRE_WINDOWS))) begin
              lol_event <= 1'b1;
              if (attempts + 2'd1 >= ATTEMPTS) begin
                state      <= FAIL;
                fail_cause <= NO_LOCK;
              end else begin
                attempts     <= attempts + 2'd1;
                state        <= SEARCH;
                searched     <= override;
                search_start <= !override;
                cal_done     <= 1'b0;
              end
            end
          end

          LOCKED: begin
            if (!window_busy && !window_start)
              window_start <= 1'b1;
            if (lock_lost) begin
              state     <= RELOCK;
              lol_event <= 1'b1;
            end
          end

          RELOCK: begin
            state   <= ACQUIRE;
            arming  <= 1'b1;
            windows <= 3'd0;
          end

          default: ;
        endcase

        // Requests from the register block
        if (full_search && state != OFF) begin
          attempts <= 2'd0;
          if (state == FAIL || state == BIAS_WAIT) begin
            state       <= BIAS_WAIT;
            bias_count  <= 8'd0;
            oscillating <= 1'b0;
            fail_cause  <= 2'd0;
          end else begin
            state        <= SEARCH;
            searched     <= override;
            search_start <= !override;
            cal_done     <= 1'b0;
          end
        end else if (relock && (state == ACQUIRE || state == LOCKED)) begin
          state <= RELOCK;
        end
      end
    end
  end

  // CONTROLS TO THE LOOP
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bias_en  <= 1'b0;
      hold     <= 1'b0;
      loop_en_rise <= 1'b0;
      div_rstb <= 1'b0;
    end else begin
      bias_en  <= 1'b0;
      hold     <= 1'b0;
      loop_en_rise <= 1'b0;
      div_rstb <= 1'b0;
      case (state)
        BIAS_WAIT, SEARCH, FAIL: begin
          bias_en  <= 1'b1;
          hold     <= 1'b1;
          div_rstb <= 1'b1;
        end
        ACQUIRE, LOCKED: begin
          bias_en  <= 1'b1;
          loop_en_rise <= !arming;
          div_rstb <= !arming;
        end
        RELOCK: begin
          bias_en <= 1'b1;
        end
        default: ;
      endcase
    end
  end

  // The divider gives its first fb edge within a ring period or two of its release, and ref_d follows
  // the reference edge by about 0.25 ns. loop_en therefore rises on the falling edge, clear of both, so
  // neither can start a pulse that lasts a whole period. It falls on the rising edge with the decision.
  logic loop_en_late;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      loop_en_late <= 1'b0;
    else
      loop_en_late <= loop_en_rise;
  end

  assign loop_en = loop_en_rise && loop_en_late;

  assign fail          = state == FAIL;
  assign detect_enable = (state == ACQUIRE && !arming) || state == LOCKED;

endmodule
