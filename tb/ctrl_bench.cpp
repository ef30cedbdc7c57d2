// ---------------------------------------------------------------------------
// ctrl_bench.cpp : closed-loop cases of ardsample_ctrl around the plant
// ---------------------------------------------------------------------------
#include <cmath>
#include <cstdio>
#include <limits>
#include <memory>
#include <string>
#include <vector>

#include "Vctrl_bench_top.h"
#include "plant.h"
#include "verilated.h"

namespace {

// ---------------------------------------------------------------------------
// Settings
// ---------------------------------------------------------------------------
constexpr double US           = 1e-6;
constexpr double NS           = 1e-9;
constexpr double TICK         = 1e-9;     // plant update while the reference is stopped
constexpr int    RESET_CYCLES = 5;
constexpr double COLD_START   = 4 * US;
constexpr double RELOCK       = 1 * US;
constexpr double CLOSURE_HZ   = FREF / 32 + 0.5 * FINE_STEP * 5e9;
constexpr int    TRACK_WAIT   = 512;

constexpr int A_CTRL = 0, A_GAIN = 1, A_CODES = 2, A_STATUS = 3, A_COUNT = 4;

struct Change {
  double      t;
  std::string name;
  int         value;
};

// ---------------------------------------------------------------------------
// One closed-loop run
// ---------------------------------------------------------------------------
class Bench {
 public:
  std::unique_ptr<VerilatedContext> context;
  std::unique_ptr<Vctrl_bench_top>  top;
  Plant               plant;
  std::vector<Change> log;
  double t = 0, next_edge = TREF / 2, next_tick = TICK, reset_release = 0;
  bool   clk = false, div8 = false;

  explicit Bench(const PlantSettings& settings, bool cosim = false)
      : context(new VerilatedContext), top(new Vctrl_bench_top(context.get())) {
    plant.set      = settings;
    top->use_cosim = cosim;
    top->clk = top->div8 = top->ph_err = top->vi_hi = top->vi_lo = top->relock = 0;
    top->reg_we = 0;

    // power-on reset: the asynchronous reset needs a falling edge
    top->rst_n = 1;
    top->eval();
    top->rst_n = 0;
    top->eval();
    snapshot();
    run_cycles(RESET_CYCLES);
    top->rst_n = 1;
    top->eval();
    reset_release = t;
  }

  ~Bench() { top->final(); }

  Drive drive() const {
    return {top->coarse, top->fine, bool(top->kick), bool(top->track), bool(top->loop_en), bool(top->vi_preset)};
  }

  // output changes, kept for the checks
  static constexpr int OUTPUTS = 8;
  int last[OUTPUTS] = {-1, -1, -1, -1, -1, -1, -1, -1};
  void snapshot() {
    static const char* names[OUTPUTS] = {"lock", "cal_fail", "kick", "loop_en", "vi_preset", "track", "coarse", "fine"};
    int now[OUTPUTS] = {top->lock, top->cal_fail, top->kick, top->loop_en, top->vi_preset, top->track,
                        top->coarse, top->fine};
    for (int i = 0; i < OUTPUTS; ++i)
      if (now[i] != last[i]) {
        log.push_back({t, names[i], now[i]});
        last[i] = now[i];
      }
  }

  // advance to t_end, edge by edge
  void run_until(double t_end) {
    while (t < t_end) {
      Drive  d = drive();
      double f = plant.frequency(d, t);
      double to_div8 = std::numeric_limits<double>::infinity();
      double boundary = (std::floor(plant.phase / 4) + 1) * 4;
      if (f > 0) to_div8 = (boundary - plant.phase) / f;
      double t_edge = plant.ref_on ? next_edge : std::numeric_limits<double>::infinity();
      double t_other = std::min({t_edge, next_tick, t_end});
      bool   at_div8 = t + to_div8 <= t_other;
      double t_next  = at_div8 ? t + to_div8 : t_other;
      plant.advance(d, f, t_next - t);
      t = t_next;

      if (t == next_tick) next_tick += TICK;
      if (at_div8) {
        plant.phase = boundary;
        div8 = (long long)(boundary / 4) % 2 == 1;
        top->div8 = div8;
        top->eval();
        snapshot();
      }
      if (plant.ref_on && t == t_edge) {
        next_edge += TREF / 2;
        clk = !clk;
        if (clk) {
          plant.sample(drive(), f);
        } else {
          plant.hold();
        }
        top->clk = clk;
        top->eval();
        if (clk) {
          top->reg_we  = 0;
          top->ph_err  = plant.ph_err;
          top->vi_hi   = plant.vi_high();
          top->vi_lo   = plant.vi_low();
          top->eval();
        }
        snapshot();
      }
    }
  }

  void run_cycles(long n) { run_until(t + n * TREF); }

  // a register write, taken at the next rising edge
  void write(int address, int data) {
    top->reg_we    = 1;
    top->reg_addr  = address;
    top->reg_wdata = data;
    top->eval();
    run_cycles(1);
  }

  int read(int address) {
    top->reg_addr = address;
    top->eval();
    return top->reg_rdata;
  }

  void enable(int n, bool relock = false) { write(A_CTRL, 1 | (n << 1) | (relock ? 1 << 6 : 0)); }

  // the reference stops after a falling edge and comes back a whole number of cycles later
  void stop_reference(double duration) {
    while (clk) run_until(next_edge);
    plant.ref_on = false;
    double back = t + duration;
    run_until(back);
    plant.ref_on = true;
    next_edge    = t + TREF / 2;
  }

  // first change of an output to a value at or after a time, or -1
  double first(const std::string& name, int value, double from = 0) const {
    for (const auto& c : log)
      if (c.name == name && c.value == value && c.t >= from) return c.t;
    return -1;
  }

  int changes(const std::string& name, int value, double from = 0, double to = 1) const {
    int n = 0;
    for (const auto& c : log)
      if (c.name == name && c.value == value && c.t >= from && c.t <= to) ++n;
    return n;
  }

  // value of an output just before a time
  int at(const std::string& name, double time) const {
    int v = -1;
    for (const auto& c : log) {
      if (c.t > time) break;
      if (c.name == name) v = c.value;
    }
    return v;
  }

  double closure_error_hz(int n) const {
    double closed = first("loop_en", 1);
    if (closed < 0) return 1e12;
    return std::fabs(plant.free_running(at("coarse", closed), at("fine", closed), VI_MID, closed) - n * FREF);
  }
};

// ---------------------------------------------------------------------------
// Checks
// ---------------------------------------------------------------------------
int failures = 0, cases = 0;

struct Case {
  std::string name;
  int         misses = 0;
  explicit Case(std::string n) : name(std::move(n)) { ++cases; }
  void check(bool ok, const std::string& reason) {
    if (ok) return;
    ++failures;
    ++misses;
    std::printf("miss: %s %s\n", name.c_str(), reason.c_str());
  }
  ~Case() { std::printf("case %-18s %s\n", name.c_str(), misses ? "missed" : "passed"); }
};

std::string us(double seconds) {
  char text[32];
  std::snprintf(text, sizeof text, "%.3f us", seconds / US);
  return text;
}

std::string mhz(double hz) {
  char text[32];
  std::snprintf(text, sizeof text, "%.2f MHz", hz / 1e6);
  return text;
}

// lock from reset, within a limit, with the right count and codes
double cold_start(Case& c, Bench& b, int n, double limit) {
  double locked = b.first("lock", 1);
  c.check(locked > 0, "never locked");
  if (locked < 0) return -1;
  double took = locked - b.reset_release;
  c.check(took <= limit, "locked after " + us(took) + ", limit " + us(limit));
  c.check(b.first("cal_fail", 1) < 0, "cal_fail set");
  double error = b.closure_error_hz(n);
  c.check(error <= CLOSURE_HZ, "loop closed " + mhz(error) + " off, limit " + mhz(CLOSURE_HZ));
  std::printf("  %s: loop closed after %s, %s off, lock after %s, coarse %d fine %d\n", c.name.c_str(),
              us(b.first("loop_en", 1) - b.reset_release).c_str(), mhz(error).c_str(), us(took).c_str(),
              b.at("coarse", locked), b.at("fine", locked));
  return locked;
}

void check_count(Case& c, Bench& b, int n) {
  int count = b.read(A_COUNT) & 0xfff;
  int k     = 4 << ((b.read(A_COUNT) >> 12) & 3);
  c.check(k == 4 && std::abs(count - 4 * n) <= 1,
          "COUNT reads " + std::to_string(count) + " at k = " + std::to_string(k) + ", expected " +
              std::to_string(4 * n) + " at k = 4");
}

Bench* locked_bench(Case& c, int n, PlantSettings settings = {}) {
  auto* b = new Bench(settings);
  b->enable(n);
  b->run_until(b->reset_release + 6 * US);
  cold_start(c, *b, n, COLD_START);
  c.check(b->top->lock == 1, "not locked 6 us after reset");
  return b;
}

// ---------------------------------------------------------------------------
// Cases
// ---------------------------------------------------------------------------
void cold(int n) {
  Case c("cold_n" + std::to_string(n));
  Bench b({});
  b.enable(n);
  b.run_until(b.reset_release + 8 * US);
  double locked = cold_start(c, b, n, COLD_START);
  if (locked > 0) c.check(b.changes("lock", 0, locked + NS) == 0, "lock dropped after it was gained");
  check_count(c, b, n);
  c.check(b.top->nsel == n - 16, "nsel reads " + std::to_string(b.top->nsel));
}

void gain_off(const char* name, double factor, int n) {
  Case c(name);
  Bench b({});
  int coarse = int(std::lround(10 * factor)), fine = int(std::lround(141 * factor));
  b.write(A_GAIN, coarse | (fine << 8));
  c.check(b.read(A_GAIN) == (coarse | (fine << 8)), "GAIN did not take the write");
  b.enable(n);
  b.run_until(b.reset_release + 10 * US);
  double locked = b.first("lock", 1);
  c.check(locked > 0 && locked - b.reset_release <= 8 * US, "no lock within 8 us");
  c.check(b.top->lock == 1 && b.first("cal_fail", 1) < 0, "not locked at the end, or cal_fail set");
  check_count(c, b, n);
  if (locked > 0)
    std::printf("  %s: lock after %s, coarse %d fine %d\n", name, us(locked - b.reset_release).c_str(),
                b.at("coarse", locked), b.at("fine", locked));
}

void unreachable(const char* name, double f0, int n, int end_code) {
  Case c(name);
  PlantSettings s;
  s.f0 = f0;
  Bench b(s);
  b.enable(n);
  b.run_until(b.reset_release + 20 * US);
  double failed = b.first("cal_fail", 1);
  c.check(failed > 0 && failed - b.reset_release < 10 * US, "cal_fail not set within 10 us");
  c.check(b.first("lock", 1) < 0, "lock asserted");
  c.check(b.top->coarse == end_code, "coarse ends at " + std::to_string(b.top->coarse) + ", not " + std::to_string(end_code));
  c.check(b.top->cal_fail == 1 && (b.read(A_STATUS) & 2), "cal_fail not held in STATUS");
  c.check(b.top->loop_en == 0, "loop closed after a failed search");
}

void beat() {
  Case c("beat_12mhz");
  PlantSettings s;
  s.beat_hz = 12e6;
  Bench b(s);
  b.enable(18);
  b.run_until(b.reset_release + 20 * US);
  c.check(b.first("lock", 1) < 0, "declared locked on a beating loop");
  int closures = b.changes("loop_en", 1);
  c.check(closures >= 2, "loop closed " + std::to_string(closures) + " times, a relock timeout restarts the search");
  std::printf("  beat_12mhz: loop closed %d times in 20 us, lock never\n", closures);
}

void div8_dead() {
  Case c("div8_dead");
  PlantSettings s;
  s.div8_dead = true;
  Bench b(s);
  b.enable(18);
  b.run_until(b.reset_release + 5 * US);
  double first_release = b.first("kick", 0);
  int    kicks         = b.changes("kick", 1, first_release);
  c.check(kicks == 3, std::to_string(kicks) + " kicks after the first, expected 3");
  double failed = b.first("cal_fail", 1);
  c.check(failed > 0, "cal_fail not set");
  c.check(b.first("lock", 1) < 0, "lock asserted");
  double second = b.first("kick", 1, first_release);
  double gap    = (second - first_release) / TREF;
  c.check(second > 0 && gap >= 64 && gap <= 80, "second kick " + std::to_string(gap) + " cycles after the first release");
  if (failed > 0) std::printf("  div8_dead: %d kicks, cal_fail after %s\n", kicks, us(failed - b.reset_release).c_str());
}

void n_change() {
  Case c("n_change");
  std::unique_ptr<Bench> b(locked_bench(c, 18));
  double when = b->t;
  b->enable(16);
  b->run_cycles(4);
  c.check(b->top->vi_preset == 1 && b->top->loop_en == 0, "loop not opened within 4 cycles of the new N");
  c.check(b->top->coarse == 16 && b->top->fine == 32, "codes not back at the search start");
  c.check(b->top->lock == 0, "lock held after N changed");
  b->run_until(when + 6 * US);
  double locked = b->first("lock", 1, when);
  c.check(locked > 0 && locked - when <= COLD_START, "no lock at N = 16 within 4 us of the write");
  check_count(c, *b, 16);
  c.check(b->top->nsel == 0, "nsel not 0");
}

void n_refused() {
  Case c("n_refused");
  std::unique_ptr<Bench> b(locked_bench(c, 18));
  double when = b->t;
  b->enable(21);
  b->run_cycles(500);
  int control = b->read(A_CTRL), status = b->read(A_STATUS);
  c.check(((control >> 1) & 31) == 18, "CTRL n reads " + std::to_string((control >> 1) & 31));
  c.check(b->top->nsel == 2, "nsel changed");
  c.check(status & 4, "STATUS does not flag the bad N");
  c.check(b->changes("lock", 0, when) == 0, "lock dropped on a refused write");
  b->write(A_STATUS, 4);
  c.check((b->read(A_STATUS) & 4) == 0, "bad N flag not cleared by a STATUS write");
}

void ref_stop() {
  Case c("ref_stop");
  std::unique_ptr<Bench> b(locked_bench(c, 18));
  double stop = b->t;
  b->stop_reference(60 * TREF);
  double back = b->t;
  double dropped = b->first("lock", 0, stop);
  c.check(dropped > 0 && dropped < back, "lock not cleared while the reference was stopped");
  if (dropped > 0) std::printf("  ref_stop: lock cleared %s after the stop\n", us(dropped - stop).c_str());
  b->run_cycles(10);
  c.check(b->top->loop_en == 0 && b->top->vi_preset == 1, "loop not opened within 10 cycles of the return");
  c.check(b->top->lock == 0, "lock asserted right after the return");
  b->run_until(back + 6 * US);
  c.check(b->changes("kick", 1, stop) == 0, "kicked again, expected a restart from the settle step");
  double locked = b->first("lock", 1, back);
  c.check(locked > 0 && locked - back <= COLD_START, "no lock within 4 us of the return");
  c.check(b->read(A_STATUS) & 8, "STATUS does not flag the lost reference");
}

void relock() {
  Case c("relock");
  std::unique_ptr<Bench> b(locked_bench(c, 18));
  int coarse = b->top->coarse, fine = b->top->fine;
  double when = b->t;
  b->plant.phase += 0.3;
  b->enable(18, true);
  b->run_until(when + 2 * US);
  double dropped = b->first("lock", 0, when);
  c.check(dropped > 0 && dropped - when <= 3 * TREF, "lock not cleared by the relock");
  double locked = b->first("lock", 1, when);
  c.check(locked > 0 && locked - when <= RELOCK, "no lock within 1 us of the relock");
  c.check(b->changes("vi_preset", 1, when) == 0, "vi preset during a relock");
  c.check(b->changes("loop_en", 0, when) == 0, "loop opened during a relock");
  c.check(b->at("coarse", locked) == coarse && b->at("fine", locked) == fine, "codes moved during the relock");
  if (locked > 0) std::printf("  relock: lock back after %s\n", us(locked - when).c_str());
}

void lock_loss() {
  Case c("lock_loss");
  std::unique_ptr<Bench> b(locked_bench(c, 18));
  int coarse = b->top->coarse;
  double when = b->t;
  b->plant.set.beat_hz = 12e6;
  b->run_cycles(60);
  b->plant.set.beat_hz = 0;
  double healed = b->t;
  b->run_until(healed + 2 * US);
  double dropped = b->first("lock", 0, when);
  c.check(dropped > 0 && dropped < healed, "lock held through 60 cycles of beating");
  c.check(((b->read(A_STATUS) >> 4) & 15) == 1, "STATUS loss count not 1");
  c.check(b->changes("vi_preset", 1, when) == 0 && b->top->coarse == coarse, "band search restarted after a short loss");
  double locked = b->first("lock", 1, healed);
  c.check(locked > 0 && locked - healed <= RELOCK, "no lock within 1 us of the loop recovering");
}

void tracker() {
  Case c("tracker");
  PlantSettings s;
  const double start = 8 * US, ramp = 100 * US, span = 0.025;
  s.drift = [=](double t) {
    if (t < start) return 0.0;
    if (t < start + ramp) return span * (t - start) / ramp;
    if (t < start + 2 * ramp) return span * (1 - (t - start - ramp) / ramp);
    return 0.0;
  };
  std::unique_ptr<Bench> b(locked_bench(c, 18, s));
  b->run_until(start + 2 * ramp + 10 * US);
  int down = 0, up = 0, wrong = 0, previous = b->at("fine", start), too_soon = 0;
  double last_step = -1;
  for (const auto& ch : b->log) {
    if (ch.name != "fine" || ch.t < start) continue;
    {
      int step = ch.value - previous;
      bool rising = ch.t < start + ramp;
      if (step == -1) ++down;
      if (step == 1) ++up;
      if ((rising && step > 0) || (!rising && ch.t < start + 2 * ramp && step < 0) || std::abs(step) != 1) ++wrong;
      if (last_step > 0 && (ch.t - last_step) / TREF < TRACK_WAIT - 0.5) ++too_soon;
      last_step = ch.t;
    }
    previous = ch.value;
  }
  c.check(down >= 8, std::to_string(down) + " steps down on the rising drift, expected at least 8");
  c.check(up >= 8, std::to_string(up) + " steps up on the falling drift, expected at least 8");
  c.check(wrong == 0, std::to_string(wrong) + " steps against the drift");
  c.check(too_soon == 0, std::to_string(too_soon) + " steps within 512 cycles of the last");
  c.check(b->changes("lock", 0, start) == 0, "lock lost during the ramp");
  c.check(((b->read(A_STATUS) >> 8) & 255) == (up + down) % 256, "STATUS tracker steps disagree");
  std::printf("  tracker: %d steps down, %d up over 2.5 %% each way\n", down, up);
}

void cosim() {
  Case c("cosim_wrapper");
  Bench b({}, true);
  b.run_until(b.reset_release + 6 * US);
  cold_start(c, b, 18, COLD_START);
  int coarse = b.top->coarse, fine = b.top->fine;
  double when = b.t;
  b.plant.phase += 0.3;
  b.top->relock = 1;
  b.run_until(when + 2 * US);
  c.check(b.first("lock", 0, when) > 0, "din[6] did not clear lock");
  double locked = b.first("lock", 1, when);
  c.check(locked > 0 && locked - when <= RELOCK, "no lock within 1 us of din[6]");
  c.check(b.top->coarse == coarse && b.top->fine == fine && b.changes("vi_preset", 1, when) == 0,
          "codes or vi not kept through the wrapper's relock");
}

}  // namespace

int main(int argc, char** argv) {
  Verilated::commandArgs(argc, argv);

  cold(16);
  cold(18);
  cold(20);
  gain_off("gain_half", 0.5, 20);
  gain_off("gain_high", 1.5, 16);
  unreachable("unreachable_slow", 4.4e9, 20, 0);
  unreachable("unreachable_fast", 9.0e9, 16, 31);
  beat();
  div8_dead();
  n_change();
  n_refused();
  ref_stop();
  relock();
  lock_loss();
  tracker();
  cosim();

  std::printf("failures = %d\n", failures);
  std::printf("cases = %d\n", cases);
  return 0;
}
