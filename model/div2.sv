// ----------------------------------------------------------------------------
// div2.sv: divide-by-2 of the ring, cleared high
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module div2 (
  input  logic vco_out,
  input  logic div_en,
  output logic d2
);
  import wimtoc_table::*;

  real  latency_ps;
  logic state   = 1'b1;
  logic delayed = 1'b1;

  initial latency_ps = table_value("div2_latency_s") * 1e12;

  // The clear acts at once, while toggles reach d2 through a delay line, so a toggle
  // still in flight when the clear comes is masked and then overwritten.
  always @(posedge vco_out)
    if (div_en) begin
      state = ~state;
      delayed <= #(latency_ps) state;
    end

  always @(negedge div_en) begin
    state = 1'b1;
    delayed <= #(latency_ps) 1'b1;
  end

  assign d2 = div_en ? delayed : 1'b1;

endmodule
