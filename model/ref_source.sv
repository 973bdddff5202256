// ----------------------------------------------------------------------------
// ref_source.sv: reference clock of the testbench
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module ref_source (
  input  logic run,
  input  real  period,
  input  real  delay,
  output logic ref_clk = 1'b0
);

  // Edges sit on a grid of half periods offset by delay, rising on even points.
  // A change of period, delay or run cancels the wait, so the next edge is always
  // taken from the grid in force.
  real now, half, offset, point;

  always begin
    if (!run || period <= 0.0)
      @(run or period);
    else begin : pending
      now    = $realtime;
      half   = period * 0.5e12;
      offset = delay * 1e12;
      point  = $floor((now - offset) / half + 1e-6) + 1.0;
      #(point * half + offset - now);
      ref_clk = ($rtoi(point) % 2 == 0);
    end
  end

  always @(run or period or delay)
    disable pending;

endmodule
