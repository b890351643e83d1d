// Lock and loss-of-lock detection from lock_ok and the frequency windows.
module lock_detect (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,        // ACQUIRE with the loop running, or LOCKED
  input  logic       lock_ok,       // synchronised
  input  logic       window_done,
  input  logic       window_timeout,
  input  logic [6:0] window_count,
  output logic       lock_ready,
  output logic       lock_lost
);

  localparam logic [6:0] TARGET = 7'd32;
  localparam logic [5:0] RUN    = 6'd32;

  logic [5:0] run;
  logic [7:0] history;
  logic       window_near;
  logic       window_far;
  logic [3:0] misses;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run         <= 6'd0;
      history     <= 8'hff;
      window_near <= 1'b0;
      window_far  <= 1'b0;
    end else if (!enable) begin
      run         <= 6'd0;
      history     <= 8'hff;
      window_near <= 1'b0;
      window_far  <= 1'b0;
    end else begin
      history <= {history[6:0], lock_ok};

      if (!lock_ok)
        run <= 6'd0;
      else if (run != RUN)
        run <= run + 6'd1;

      window_far <= 1'b0;
      if (window_done) begin
        window_near <= !window_timeout && window_count >= TARGET - 7'd1 && window_count <= TARGET + 7'd1;
        window_far  <= window_timeout || window_count <= TARGET - 7'd2 || window_count >= TARGET + 7'd2;
      end
    end
  end

  always_comb begin
    misses = 4'd0;
    for (int index = 0; index < 8; index++)
      misses = misses + {3'd0, ~history[index]};
  end

  assign lock_ready = run == RUN && window_near;
  assign lock_lost  = misses >= 4'd4 || window_far;

endmodule
