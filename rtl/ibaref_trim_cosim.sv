// Single-vector ports around the trim controller for ngspice d_cosim.
module ibaref_trim_cosim (
    input  logic [3:0]  din,   // {cmp_out, start, rst_n, clk}
    output logic [10:0] dout   // {code[5:0], code5_n, cmp_en, cmp_clk, done, fail}
);

  // The d_cosim shim maps the first node of each bracket list to the most
  // significant bit, so the instance lists nodes in the order of the
  // concatenations above.
  logic [5:0] code;
  logic       code5_n;
  logic       cmp_en;
  logic       cmp_clk;
  logic       done;
  logic       fail;

  ibaref_trim_fsm fsm (
      .clk    (din[0]),
      .rst_n  (din[1]),
      .start  (din[2]),
      .cmp_out(din[3]),
      .code   (code),
      .code5_n(code5_n),
      .cmp_en (cmp_en),
      .cmp_clk(cmp_clk),
      .done   (done),
      .fail   (fail)
  );

  assign dout = {code, code5_n, cmp_en, cmp_clk, done, fail};

endmodule
