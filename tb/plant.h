// ---------------------------------------------------------------------------
// plant.h : ring, prescaler and sampled loop seen by the logic
// ---------------------------------------------------------------------------
#pragma once

#include <algorithm>
#include <cmath>
#include <functional>

// ---------------------------------------------------------------------------
// Plan numbers
// ---------------------------------------------------------------------------
constexpr double PI         = 3.14159265358979323846;
constexpr double FREF       = 250e6;
constexpr double TREF       = 1.0 / FREF;
constexpr double F0_TT      = 5.3e9;     // coarse 0, fine 32, vi mid
constexpr double BAND_RATIO = 1.8;       // coarse 0 against 31
constexpr double FINE_STEP  = 0.0016;    // a code
constexpr double VI_MID     = 0.35;
constexpr double VI_PULL    = 0.01;      // each way over vi 0.15 to 0.55 V
constexpr double VI_HALF    = 0.20;
constexpr double VI_HIGH    = 0.48;      // wincomp thresholds
constexpr double VI_LOW     = 0.22;
constexpr double VI_RAIL_LO = 0.05;
constexpr double VI_RAIL_HI = 0.65;
constexpr double LOOP_P     = 0.28;      // 2 pi 11.2 MHz / Fref
constexpr double LOOP_I     = LOOP_P * 2 * PI * (11.2e6 / 6) / FREF;
constexpr double P_RANGE    = 0.003;     // proportional path, fraction of f
constexpr double PH_ERR     = 0.125;     // ring cycles
constexpr double BIAS_FAST  = 50e-9;     // filters bypassed
constexpr double BIAS_SLOW  = 2.5e-6;    // header pole, track high
constexpr double FINE_SLEW  = 0.5e-6;    // fine mirror RC, track high
constexpr double PRESET_TAU = 20e-9;

struct Drive {
  int  coarse;
  int  fine;
  bool kick;
  bool track;
  bool loop_en;
  bool vi_preset;
};

struct PlantSettings {
  double f0        = F0_TT;
  bool   div8_dead = false;                // ring latched, never starts
  double beat_hz   = 0;                    // loop that can't pull in
  std::function<double(double)> drift;     // fractional offset at time t
};

class Plant {
 public:
  PlantSettings set;
  double phase      = 0;       // ring cycles
  double vi         = VI_MID;
  double bias       = 0;       // ring current against its settled value
  double fine_eff   = 32;
  double correction = 0;       // proportional path, Hz
  double pending    = 0;
  double theta      = 0;       // last sampled phase error, ring cycles
  bool   ref_on     = true;
  bool   ph_err     = false;

  double band(int coarse) const { return set.f0 / (1 + (BAND_RATIO - 1) * coarse / 31.0); }

  double free_running(int coarse, double fine, double vi_now, double t) const {
    double f = band(coarse) * (1 + FINE_STEP * (fine - 32)) * (1 + VI_PULL * (vi_now - VI_MID) / VI_HALF);
    return set.drift ? f * (1 + set.drift(t)) : f;
  }

  double frequency(const Drive& d, double t) const {
    if (set.div8_dead || d.kick) return 0;
    if (set.beat_hz != 0 && d.loop_en) return std::round(free_running(d.coarse, fine_eff, VI_MID, t) / FREF) * FREF + set.beat_hz;
    return free_running(d.coarse, fine_eff, vi, t) * bias + correction;
  }

  // continuous parts over dt at constant frequency f
  void advance(const Drive& d, double f, double dt) {
    phase += f * dt;
    double tau = d.track ? BIAS_SLOW : BIAS_FAST;
    bias += ((ref_on ? 1.0 : 0.0) - bias) * (1 - std::exp(-dt / tau));
    if (d.track) fine_eff += (d.fine - fine_eff) * (1 - std::exp(-dt / FINE_SLEW));
    else         fine_eff = d.fine;
    if (d.vi_preset) vi += (VI_MID - vi) * (1 - std::exp(-dt / PRESET_TAU));
  }

  // sampler, pumps and lockdet at a reference rise
  void sample(const Drive& d, double f) {
    theta  = phase - std::round(phase);
    ph_err = std::fabs(theta) > PH_ERR;
    if (!d.loop_en || f <= 0) {
      pending = 0;
      return;
    }
    double detector = std::sin(2 * PI * theta) / (2 * PI);
    double limit    = P_RANGE * f;
    pending = std::clamp(-LOOP_P * FREF * detector, -limit, limit);
    double volts_per_cycle = VI_PULL / VI_HALF * (f / FREF);
    vi = std::clamp(vi - LOOP_I * detector / volts_per_cycle, VI_RAIL_LO, VI_RAIL_HI);
  }

  // the held proportional step reaches the ring half a period later
  void hold() { correction = pending; }

  bool vi_high() const { return vi > VI_HIGH; }
  bool vi_low() const { return vi < VI_LOW; }
};
