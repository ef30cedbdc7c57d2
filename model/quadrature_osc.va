// ---------------------------------------------------------------------------
// quadrature_osc.va : ring oscillator as a bounded pair at f/8
// ---------------------------------------------------------------------------
`include "disciplines.vams"
`include "constants.vams"

module quadrature_osc(fctl, x, y, c8, s8);
  inout fctl, x, y, c8, s8;
  electrical fctl, x, y, c8, s8;

  // ===========================================================================
  // Parameters
  // ===========================================================================
  parameter real fscale  = 1e9    from (0:inf);   // ring Hz per volt of fctl
  parameter real amp     = 1.0    from (0:inf);
  parameter real restore = 0.01   from [0:0.2];   // amplitude pull a radian
  parameter real hstep   = 0.0    from [0:inf);   // transient step the pair is warped for
  parameter real cstate  = 1e-12  from (0:inf);

  real w, r2, pull, c, s;

  analog begin
    // The trapezoidal rule turns a rotation of w h a step into 2 atan(w h / 2).
    // Warping w by the same law makes the pair's phase exact at the deck's step.
    w = `M_TWO_PI * fscale * V(fctl) / 8;
    if (hstep > 0)
      w = 2 / hstep * tan(w * hstep / 2);

    // pair with a soft pull to the amplitude, so it stays bounded
    r2   = V(x) * V(x) + V(y) * V(y);
    pull = restore * abs(w) * (1 - r2 / (amp * amp));
    I(x) <+ cstate * ddt(V(x)) - cstate * (-w * V(y) + pull * V(x));
    I(y) <+ cstate * ddt(V(y)) - cstate * ( w * V(x) + pull * V(y));

    // ring cosine and sine, the eighth Chebyshev harmonics of the pair
    c = V(x) / sqrt(r2 + 1e-30);
    s = V(y) / sqrt(r2 + 1e-30);
    V(c8) <+ 128 * pow(c, 8) - 256 * pow(c, 6) + 160 * pow(c, 4) - 32 * c * c + 1;
    V(s8) <+ s * (128 * pow(c, 7) - 192 * pow(c, 5) + 80 * pow(c, 3) - 8 * c);
  end
endmodule
