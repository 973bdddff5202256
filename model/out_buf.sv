// ----------------------------------------------------------------------------
// out_buf.sv: output gate retimed on falling ring edges
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module out_buf (
  input  logic vco_out,
  input  logic oe,
  input  logic vco_en,
  output logic ck_out
);

  logic first = 1'b0;
  logic gate  = 1'b0;

  always @(negedge vco_out or negedge vco_en)
    if (!vco_en) begin
      first <= 1'b0;
      gate  <= 1'b0;
    end else begin
      first <= oe;
      gate  <= first;
    end

  assign ck_out = vco_out && gate;

endmodule
