// Reset values of the pump code per band, band 0 in the lowest three bits
localparam logic [47:0] TRIM_RESET = {
  3'd5, 3'd5, 3'd5, 3'd5, 3'd5, 3'd5, 3'd5, 3'd5,
  3'd5, 3'd5, 3'd5, 3'd5, 3'd5, 3'd5, 3'd5, 3'd5
};
