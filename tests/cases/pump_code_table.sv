module table_case;
  // code 31 first; each band's entry is its code modulo 8
  localparam logic [3*32-1:0] ICP_BY_BAND = {
    3'd7, 3'd6, 3'd5, 3'd4, 3'd3, 3'd2, 3'd1, 3'd0,   // 31 .. 24
    3'd7, 3'd6, 3'd5, 3'd4, 3'd3, 3'd2, 3'd1, 3'd0,   // 23 .. 16
    3'd7, 3'd6, 3'd5, 3'd4, 3'd3, 3'd2, 3'd1, 3'd0,   // 15 .. 8
    3'd7, 3'd6, 3'd5, 3'd4, 3'd3, 3'd2, 3'd1, 3'd0    // 7 .. 0
  };
endmodule
