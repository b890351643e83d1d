// Successive-approximation band search over four windows, then one on the neighbouring band.
module band_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       stop,          // sequencer has left SEARCH
  input  logic       window_done,
  input  logic [6:0] window_count,
  output logic       window_start,
  output logic [3:0] band,
  output logic       done,          // one cycle, band valid
  output logic       out_of_range   // with done, kept band more than 3 counts from target
);

  localparam logic [6:0] TARGET = 7'd32;
  localparam logic [6:0] REACH  = 7'd3;

  // Four cycles of settling at the ring, plus one for the band output register in the top.
  localparam logic [2:0] SETTLE = 3'd5;

  localparam logic [1:0] IDLE = 2'd0, SETTLING = 2'd1, MEASURING = 2'd2;

  logic [1:0] phase;
  logic [2:0] settle;
  logic [1:0] bit_index;
  logic       neighbour;
  logic [3:0] result;
  logic [3:0] last_band;
  logic [6:0] last_count;

  function automatic logic [6:0] distance(input logic [6:0] value);
    distance = (value > TARGET) ? value - TARGET : TARGET - value;
  endfunction

  // DECISIONS
  logic [3:0] kept_next;
  logic       slow;
  logic [3:0] result_next;
  logic [3:0] sar_bit;

  always_comb begin
    slow        = window_count > TARGET;
    sar_bit     = 4'd1 << bit_index;
    result_next = slow ? band : result;
    kept_next   = (distance(window_count) < distance(last_count)) ? band : last_band;
  end

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= IDLE;
      settle       <= 3'd0;
      bit_index    <= 2'd3;
      neighbour    <= 1'b0;
      result       <= 4'd0;
      band         <= 4'd8;
      last_band    <= 4'd0;
      last_count   <= 7'd0;
      window_start <= 1'b0;
      done         <= 1'b0;
      out_of_range <= 1'b0;
    end else begin
      window_start <= 1'b0;
      done         <= 1'b0;
      out_of_range <= 1'b0;

      if (start) begin
        phase     <= SETTLING;
        settle    <= 3'd0;
        bit_index <= 2'd3;
        neighbour <= 1'b0;
        result    <= 4'd0;
        band      <= 4'd8;
      end else if (stop) begin
        phase <= IDLE;
      end else begin
        case (phase)
          SETTLING: begin
            settle <= settle + 3'd1;
            if (settle == SETTLE - 3'd1) begin
              phase        <= MEASURING;
              window_start <= 1'b1;
            end
          end

          MEASURING: if (window_done) begin
            settle <= 3'd0;
            if (neighbour) begin
              phase        <= IDLE;
              band         <= kept_next;
              done         <= 1'b1;
              out_of_range <= distance((kept_next == band) ? window_count : last_count) > REACH;
            end else if (bit_index != 2'd0) begin
              result    <= result_next;
              bit_index <= bit_index - 2'd1;
              band      <= result_next | (sar_bit >> 1);
              phase     <= SETTLING;
            end else begin
              last_band  <= band;
              last_count <= window_count;

              // Last window on the band itself, or nothing beyond code 15: keep it
              if (window_count == TARGET || (slow && band == 4'd15)) begin
                phase        <= IDLE;
                done         <= 1'b1;
                out_of_range <= distance(window_count) > REACH;
              end else begin
                neighbour <= 1'b1;
                band      <= slow ? band + 4'd1 : band - 4'd1;
                phase     <= SETTLING;
              end
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
