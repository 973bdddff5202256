// ----------------------------------------------------------------------------
// div_prog.sv: divide-by-4 to 8 of d2
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module div_prog (
  input  logic       d2,
  input  logic [2:0] mod,
  input  logic       div_en,
  output logic       fb_clk
);
  import wimtoc_table::*;

  real        latency_ps;
  logic [2:0] count    = 3'd3;
  logic       terminal = 1'b0;
  logic       delayed  = 1'b0;

  initial latency_ps = table_value("div_prog_latency_s") * 1e12;

  // Codes 0 to 3 all load 3, as in the cell
  function automatic logic [2:0] load(logic [2:0] code);
    return (code < 3'd3) ? 3'd3 : code;
  endfunction

  // ---------------------------------------------------------------- down counter

  // The clear holds the count at M - 1 and the output register low, so the M-th
  // rising d2 edge after the clear lifts retimes the terminal count onto fb_clk.
  always @(posedge d2)
    if (div_en) begin
      terminal = (count == 3'd0);
      count    = terminal ? load(mod) : count - 3'd1;
      delayed <= #(latency_ps) terminal;
    end

  always @(negedge div_en) begin
    count    = load(mod);
    terminal = 1'b0;
    delayed <= #(latency_ps) 1'b0;
  end

  always @(mod)
    if (!div_en)
      count = load(mod);

  assign fb_clk = div_en && delayed;

endmodule
