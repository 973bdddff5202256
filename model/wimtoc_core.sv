// ----------------------------------------------------------------------------
// wimtoc_core.sv: real-number twin of the analog core
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module wimtoc_core (
  input  logic       ref_in,
  output logic       ref_clk,
  output logic       fb_clk,
  output logic       d2,
  output logic       ck_out,
  output logic       up,
  output logic       dn,
  output real        vctrl,
  input  logic [3:0] band,
  input  logic [5:0] trim,
  input  logic [2:0] mod,
  input  logic [1:0] rsel,
  input  logic       pre_en,
  input  logic [5:0] preset,
  input  logic       bias_en,
  input  logic       tune_en,
  input  logic       vco_en,
  input  logic       div_en,
  input  logic       pfd_en,
  input  logic       cp_en,
  input  logic       oe,
  input  real        ceiling,
  input  real        temp_c,
  input  real        ring_scale,
  output real        frequency
);

  logic vco_out;
  real  current, level, c1top;

  // bias_tc feeds the band DAC, vco_gm and the pump, so none runs without it
  ref_buf  reference   (.ref_in, .ref_clk);
  pfd      detector    (.ref_clk, .fb_clk, .en(pfd_en), .up, .dn);
  cp       pump        (.up, .dn, .trim, .cp_en(cp_en && bias_en), .vctrl, .temp_c, .current);
  vc_ref   hold        (.preset, .temp_c, .level);
  lpf      filter      (.current, .rsel, .pre_en, .level, .temp_c, .vctrl, .c1top);
  vco      ring        (.vctrl, .band, .tune_en(tune_en && bias_en), .vco_en, .pre_en, .temp_c, .ring_scale,
                        .ceiling, .vco_out, .frequency);
  div2     halver      (.vco_out, .div_en, .d2);
  div_prog divider     (.d2, .mod, .div_en, .fb_clk);
  out_buf  output_gate (.vco_out, .oe, .vco_en, .ck_out);

endmodule
