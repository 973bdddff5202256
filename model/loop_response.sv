// ----------------------------------------------------------------------------
// loop_response.sv: closed-loop bandwidth of the third-order loop
// ----------------------------------------------------------------------------
//
// The same loop as model/loop_response.py, phase in cycles, with the sampling delay of
// half a reference period:
//
//   Z(s)  = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 Cs))     Cs = C1 C2 / (C1 + C2)
//   G(s)  = Icp Kvco Z(s) exp(-s Tref / 2) / (N s)           Kvco in Hz/V, Icp in A
//   H(s)  = G(s) / (1 + G(s))
//
//   bandwidth = the lowest frequency at which |H| falls to 1/sqrt(2), 0 where it never
//   does between LOWEST and HIGHEST, or where |H| is already below it at LOWEST
`timescale 1ps/1fs

package loop_response;

  localparam real PI         = 3.141592653589793;
  localparam real HALF_POWER = 0.7071067811865476;
  localparam real LOWEST     = 1e3;       // Hz, far below any loop of the design
  localparam real HIGHEST    = 1e10;
  localparam int  POINTS     = 4000;      // the grid of loop_response.py
  localparam int  HALVINGS   = 60;

  // |H(j 2 pi f)|, complex arithmetic written out on real and imaginary parts
  function automatic real closed_magnitude(real f, real icp, real kvco, real r1, real c1, real c2,
                                           real ratio, real fref);
    real w, cs, num_re, num_im, den_re, den_im, mag2, g_re, g_im, q_re, q_im, theta;
    w  = 2.0 * PI * f;
    cs = c1 * c2 / (c1 + c2);
    // Z's numerator 1 + j w R1 C1
    num_re = 1.0;
    num_im = w * r1 * c1;
    // Z's denominator j w (C1 + C2) (1 + j w R1 Cs) times G's N j w:
    // (j w (C1 + C2) - w^2 (C1 + C2) R1 Cs) (j w N) = -w^2 N (C1 + C2) - j w^3 N (C1 + C2) R1 Cs
    den_re = -w * w * ratio * (c1 + c2);
    den_im = -w * w * w * ratio * (c1 + c2) * r1 * cs;
    // G without its delay: Icp Kvco num / den
    mag2 = den_re * den_re + den_im * den_im;
    q_re = icp * kvco * (num_re * den_re + num_im * den_im) / mag2;
    q_im = icp * kvco * (num_im * den_re - num_re * den_im) / mag2;
    // times exp(-j w Tref / 2)
    theta = w / (2.0 * fref);
    g_re = q_re * $cos(theta) + q_im * $sin(theta);
    g_im = q_im * $cos(theta) - q_re * $sin(theta);
    return $sqrt(g_re * g_re + g_im * g_im) / $sqrt((1.0 + g_re) * (1.0 + g_re) + g_im * g_im);
  endfunction

  // -3 dB frequency in Hz, bisected on the first crossing of a geometric grid
  function automatic real bandwidth(real icp, real kvco, real r1, real c1, real c2, real ratio, real fref);
    real ratio_step, low, high, middle;
    if (!(icp > 0.0 && kvco > 0.0 && r1 > 0.0 && c1 > 0.0 && c2 > 0.0 && ratio > 0.0 && fref > 0.0))
      return 0.0;
    if (closed_magnitude(LOWEST, icp, kvco, r1, c1, c2, ratio, fref) < HALF_POWER)
      return 0.0;
    ratio_step = $pow(HIGHEST / LOWEST, 1.0 / (POINTS - 1));
    low = LOWEST;
    for (int point = 1; point < POINTS; point++) begin
      high = LOWEST * $pow(ratio_step, point);
      if (closed_magnitude(high, icp, kvco, r1, c1, c2, ratio, fref) < HALF_POWER) begin
        for (int step = 0; step < HALVINGS; step++) begin
          middle = $sqrt(low * high);
          if (closed_magnitude(middle, icp, kvco, r1, c1, c2, ratio, fref) >= HALF_POWER)
            low = middle;
          else
            high = middle;
        end
        return $sqrt(low * high);
      end
      low = high;
    end
    return 0.0;
  endfunction

endpackage
