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
  parameter real wfloor  = 0.0    from [0:inf);   // rad/s, keeps the pull alive near w = 0
  parameter real cstate  = 1e-12  from (0:inf);

  real w, r2, pull, c, s;

  analog begin
    w = `M_TWO_PI * fscale * V(fctl) / 8;

    // pair with a soft pull to the amplitude, so it stays bounded
    r2   = V(x) * V(x) + V(y) * V(y);
    pull = restore * (abs(w) + wfloor) * (1 - r2 / (amp * amp));
    I(x) <+ cstate * ddt(V(x)) - cstate * (-w * V(y) + pull * V(x));
    I(y) <+ cstate * ddt(V(y)) - cstate * ( w * V(x) + pull * V(y));

    // ring cosine and sine, the eighth Chebyshev harmonics of the pair
    c = V(x) / sqrt(r2 + 1e-30);
    s = V(y) / sqrt(r2 + 1e-30);
    V(c8) <+ 128 * pow(c, 8) - 256 * pow(c, 6) + 160 * pow(c, 4) - 32 * c * c + 1;
    V(s8) <+ s * (128 * pow(c, 7) - 192 * pow(c, 5) + 80 * pow(c, 3) - 8 * c);
  end
endmodule
