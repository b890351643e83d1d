// Frequency window of 16 div16 periods, measured in reference cycles.
module freq_count (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       div16,
  input  logic       start,         // restarts a window
  output logic       busy,
  output logic       done,          // one cycle, count valid
  output logic       timeout,       // with done, window did not close
  output logic [6:0] count,
  output logic       div16_seen     // one cycle for each synchronised beat edge
);

  localparam logic [6:0] LIMIT = 7'd127;

  // DIV16 DOMAIN
  // Reset is released while div_rstb still holds the divider, so div16 is static then and
  // the release needs no synchroniser of its own.
  logic       request;
  logic       request_div16;
  logic       accepted;
  logic       open;
  logic       beat;
  logic [3:0] periods;

  sync2 sync_request (.clk(div16), .rst_n(rst_n), .d(request), .q(request_div16));

  always_ff @(posedge div16 or negedge rst_n) begin
    if (!rst_n) begin
      accepted <= 1'b0;
      open     <= 1'b0;
      beat     <= 1'b0;
      periods  <= 4'd0;
    end else begin
      beat <= ~beat;
      if (open) begin
        periods <= periods + 4'd1;
        if (periods == 4'd15)
          open <= 1'b0;
      end else if (request_div16 != accepted) begin
        accepted <= request_div16;
        open     <= 1'b1;
        periods  <= 4'd0;
      end
    end
  end

  // REFERENCE DOMAIN
  logic       open_ref, open_last;
  logic       beat_ref, beat_last;
  logic       counting;
  logic [6:0] tally;
  logic [6:0] elapsed;

  sync2 sync_div16_window (.clk(clk), .rst_n(rst_n), .d(open), .q(open_ref));
  sync2 sync_div16_beat   (.clk(clk), .rst_n(rst_n), .d(beat), .q(beat_ref));

  assign div16_seen = beat_ref ^ beat_last;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      request   <= 1'b0;
      open_last <= 1'b0;
      beat_last <= 1'b0;
      busy      <= 1'b0;
      counting  <= 1'b0;
      done      <= 1'b0;
      timeout   <= 1'b0;
      tally     <= 7'd0;
      elapsed   <= 7'd0;
      count     <= 7'd0;
    end else begin
      open_last <= open_ref;
      beat_last <= beat_ref;
      done      <= 1'b0;
      timeout   <= 1'b0;

      if (start) begin
        request  <= ~request;
        busy     <= 1'b1;
        counting <= 1'b0;
        tally    <= 7'd0;
        elapsed  <= 7'd0;
      end else if (busy) begin
        elapsed <= elapsed + 7'd1;

        // A window still open from an abandoned request is skipped: only a rising edge starts one.
        if (!counting && open_ref && !open_last) begin
          counting <= 1'b1;
          tally    <= 7'd1;
        end else if (counting && open_ref) begin
          if (tally != LIMIT)
            tally <= tally + 7'd1;
        end else if (counting) begin
          busy     <= 1'b0;
          counting <= 1'b0;
          done     <= 1'b1;
          count    <= tally;
        end

        if (elapsed == LIMIT - 7'd1 && !(counting && !open_ref)) begin
          busy     <= 1'b0;
          counting <= 1'b0;
          done     <= 1'b1;
          timeout  <= 1'b1;
          count    <= LIMIT;
        end
      end
    end
  end

endmodule
