// Pump code per band, writable through the register block.
module pump_trim (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [1:0]  write,       // low and high eight bands
  input  logic [31:0] wdata,
  input  logic [3:0]  band,
  output logic [2:0]  code,
  output logic [47:0] table_bits
);

  `include "trim_table.svh"

  logic [2:0] codes [16];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int index = 0; index < 16; index++)
        codes[index] <= TRIM_RESET[3 * index +: 3];
    end else begin
      for (int index = 0; index < 8; index++) begin
        if (write[0])
          codes[index] <= wdata[4 * index +: 3];
        if (write[1])
          codes[index + 8] <= wdata[4 * index +: 3];
      end
    end
  end

  always_comb begin
    for (int index = 0; index < 16; index++)
      table_bits[3 * index +: 3] = codes[index];
    code = codes[band];
  end

endmodule
