// ---------------------------------------------------------------------------
// kimpad_logic_tb.cpp   Self-checking Verilator testbench of the logic
// ---------------------------------------------------------------------------

#include <algorithm>
#include <array>
#include <cstdarg>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <functional>
#include <memory>
#include <random>
#include <string>
#include <vector>

#include "Vkimpad_logic_tb.h"
#include "verilated.h"

namespace {

// ===========================================================================
// Constants
// ===========================================================================

// Times are in ns and frequencies in GHz.
constexpr double kRefPeriod   = 1e3 / 37.44;
constexpr double kIfPeriod    = 32 * kRefPeriod;
constexpr double kRefOrigin   = 1.0;
constexpr double kTickDegrees = 11.25;
constexpr double kPhaseLsb    = 360.0 / 131072.0;
constexpr double kPi          = 3.14159265358979323846;
constexpr int    kSyncEdges   = 3;
constexpr long   kEventLimit  = 40000000;
constexpr double kCornerLimit = 1.0;

double wrap_degrees(double value) {
  value = std::fmod(value, 360.0);
  if (value > 180.0) value -= 360.0;
  if (value <= -180.0) value += 360.0;
  return value;
}

double ref_edge(long index) { return kRefOrigin + index * kRefPeriod; }

// ===========================================================================
// CCO phase models
// ===========================================================================

class CcoPhase {
 public:
  virtual ~CcoPhase() = default;
  virtual double cycles(double time) const = 0;
  virtual double time_of(double target, double after) const = 0;
};

// F0 + Fdev cos(2 pi F_IN (t - t0) - Phi), integrated in closed form
class FmPhase : public CcoPhase {
 public:
  FmPhase(double f0, double fdev, double t0, double phi_degrees, double offset)
      : f0_(f0), fdev_(fdev), t0_(t0), phi_(phi_degrees * kPi / 180.0),
        omega_(2 * kPi / kIfPeriod), offset_(offset) {}

  double frequency(double time) const {
    return f0_ + fdev_ * std::cos(omega_ * (time - t0_) - phi_);
  }

  double cycles(double time) const override {
    double x = time - t0_;
    return offset_ + f0_ * x +
           fdev_ / omega_ * (std::sin(omega_ * x - phi_) + std::sin(phi_));
  }

  double time_of(double target, double after) const override {
    double time = after + (target - cycles(after)) / frequency(after);
    for (int i = 0; i < 50; ++i) {
      double step = (cycles(time) - target) / frequency(time);
      time -= step;
      if (std::fabs(step) < 1e-9) break;
    }
    return time;
  }

 private:
  double f0_, fdev_, t0_, phi_, omega_, offset_;
};

// Piecewise-linear phase through breakpoints, constant slope outside
class PiecewisePhase : public CcoPhase {
 public:
  PiecewisePhase(std::vector<double> times, std::vector<double> phases,
                 double outside_frequency)
      : times_(std::move(times)), phases_(std::move(phases)),
        outside_(outside_frequency) {}

  double cycles(double time) const override {
    if (time <= times_.front())
      return phases_.front() + outside_ * (time - times_.front());
    if (time >= times_.back())
      return phases_.back() + outside_ * (time - times_.back());
    size_t i = std::upper_bound(times_.begin(), times_.end(), time) -
               times_.begin() - 1;
    double slope = (phases_[i + 1] - phases_[i]) / (times_[i + 1] - times_[i]);
    return phases_[i] + slope * (time - times_[i]);
  }

  double time_of(double target, double) const override {
    if (target <= phases_.front())
      return times_.front() + (target - phases_.front()) / outside_;
    if (target >= phases_.back())
      return times_.back() + (target - phases_.back()) / outside_;
    size_t i = std::upper_bound(phases_.begin(), phases_.end(), target) -
               phases_.begin() - 1;
    double slope = (phases_[i + 1] - phases_[i]) / (times_[i + 1] - times_[i]);
    return times_[i] + (target - phases_[i]) / slope;
  }

 private:
  std::vector<double> times_, phases_;
  double outside_;
};

// ===========================================================================
// Frame timing
// ===========================================================================

// rst_n is released 0.3 ref periods before edge `release`. Tick 0 of every
// frame then starts at the next rising edge after that one.
long first_frame_edge(long release) { return release + 1; }

// start rises 0.4 ref periods after the edge that begins tick `tick` of
// frame `frame`.
long start_edge(long release, long frame, int tick) {
  return first_frame_edge(release) + 32 * frame + tick;
}

// Three ref edges after start rises, the next frame edge begins the
// conversion.
long conversion_frame(long release, long start) {
  long first = first_frame_edge(release);
  long edge = start + 3;
  if (edge <= first) return first;
  return first + 32 * ((edge - first + 31) / 32);
}

// ===========================================================================
// Bench around one kimpad_logic instance
// ===========================================================================

struct Outputs {
  int  phase;
  int  code;
  bool done;
  bool overrange;
  int  fnom;
};

Outputs decode(uint32_t pins) {
  return {static_cast<int>(pins >> 15), static_cast<int>((pins >> 12) & 7),
          ((pins >> 11) & 1) != 0, ((pins >> 10) & 1) != 0,
          static_cast<int>(pins & 1023)};
}

struct Conversion {
  bool   finished = false;
  double start_time = 0;
  double done_time = 0;
  long   frame_edge = 0;
  Outputs out{};
  std::vector<std::pair<double, int>> codes;
};

class Bench {
 public:
  Bench(Vkimpad_logic_tb* top, bool long_run) : top_(top), long_(long_run) {}

  int windows() const { return long_ ? 1024 : 16; }

  // Restarts time at zero with rst_n low, released between two ref edges.
  void reset(const CcoPhase* cco, long release_edge) {
    cco_ = cco;
    now_ = 0;
    ref_index_ = 0;
    pins_ = 0;
    write();
    top_->eval();
    cco_half_ = static_cast<long>(std::ceil(2 * cco_->cycles(0.0)));
    cco_time_ = cco_->time_of(cco_half_ * 0.5, 0.0);
    release_edge_ = release_edge;
    run_until(ref_edge(release_edge) - 0.3 * kRefPeriod);
    set_pin(1, true);
  }

  Conversion convert(long start_edge_index) {
    Conversion result;
    result.start_time = ref_edge(start_edge_index) + 0.4 * kRefPeriod;
    result.frame_edge = conversion_frame(release_edge_, start_edge_index);
    run_until(result.start_time);
    set_pin(0, true);
    run_until(result.start_time + 3 * kRefPeriod);
    set_pin(0, false);
    bool seen_low = !decode(output()).done;
    long events = 0;
    int last_code = decode(output()).code;
    result.codes.emplace_back(now_, last_code);
    while (events++ < kEventLimit) {
      step();
      Outputs out = decode(output());
      if (out.code != last_code) {
        last_code = out.code;
        result.codes.emplace_back(now_, out.code);
      }
      if (!out.done) seen_low = true;
      if (seen_low && out.done) {
        result.finished = true;
        result.done_time = now_;
        result.out = out;
        break;
      }
    }
    return result;
  }

  void run_until(double time) {
    long events = 0;
    while (events++ < kEventLimit && next_time() < time) step();
    now_ = std::max(now_, time);
  }

  uint32_t output() const {
    return long_ ? top_->long_pins_out : top_->short_pins_out;
  }

 private:
  double next_ref() const { return kRefOrigin + ref_index_ * 0.5 * kRefPeriod; }
  double next_time() const { return std::min(next_ref(), cco_time_); }

  // Ref edges go first on a tie.
  void step() {
    if (next_ref() <= cco_time_) {
      now_ = next_ref();
      set_pin(2, (ref_index_ & 1) == 0);
      ++ref_index_;
    } else {
      now_ = cco_time_;
      set_pin(3, (cco_half_ & 1) == 0);
      ++cco_half_;
      cco_time_ = cco_->time_of(cco_half_ * 0.5, now_);
    }
  }

  void set_pin(int bit, bool value) {
    pins_ = value ? (pins_ | (1u << bit)) : (pins_ & ~(1u << bit));
    write();
    top_->eval();
  }

  void write() {
    if (long_) top_->long_pins_in = pins_;
    else       top_->short_pins_in = pins_;
  }

  Vkimpad_logic_tb* top_;
  bool              long_;
  const CcoPhase*   cco_ = nullptr;
  double            now_ = 0;
  long              ref_index_ = 0;
  long              cco_half_ = 0;
  double            cco_time_ = 0;
  long              release_edge_ = 0;
  uint32_t          pins_ = 0;
};

// ===========================================================================
// Whole-count stimulus and its exact expectation
// ===========================================================================

using Counts = std::array<int, 4>;

struct Expectation {
  double                              phase = 0;
  int                                 fnom = 0;
  long                                sum_i = 0, sum_q = 0, sum_p = 0;
  std::vector<std::pair<double, int>> codes;
};

// The loop is followed here exactly: code c(k+1) is the top three bits of
// x0 of window k, and the quarter boundaries sit at 0, 8, 16 + dc/2,
// 24 + dc/2 and 32 + dc ticks from the window start. The CCO frequency is
// constant inside each quarter and every quarter holds a whole number of
// cycles, with edges half a cycle away from every boundary.
struct WholeCountPlan {
  std::vector<double>      times, phases;
  std::vector<Expectation> expected;
};

WholeCountPlan plan_whole_counts(const std::vector<long>& frame_edges,
                                 int windows, double f0,
                                 const std::function<Counts(int)>& counts) {
  WholeCountPlan plan;
  double phase = 1e5 + 0.5;
  for (size_t n = 0; n < frame_edges.size(); ++n) {
    long half = 2 * (frame_edges[n] + 4);
    double start = kRefOrigin + half * 0.5 * kRefPeriod;
    if (!plan.times.empty()) {
      double gap = start - plan.times.back();
      phase += std::round(f0 * gap);
    }
    plan.times.push_back(start);
    plan.phases.push_back(phase);

    Expectation expect;
    int x0 = 512, code = 4;
    long code_sum = 0;
    expect.codes.emplace_back(ref_edge(frame_edges[n]), code);
    for (int k = 0; k < windows; ++k) {
      int next = (x0 >> 7) & 7;
      int delta = next - code;
      Counts q = counts(k);
      std::array<long, 4> bounds = {half + 16, half + 32 + delta,
                                    half + 48 + delta, half + 64 + 2 * delta};
      for (int j = 0; j < 4; ++j) {
        phase += q[j];
        plan.times.push_back(kRefOrigin + bounds[j] * 0.5 * kRefPeriod);
        plan.phases.push_back(phase);
      }
      long i = q[0] + q[1] - q[2] - q[3];
      expect.sum_i += i;
      expect.sum_q += q[0] - q[1] - q[2] + q[3];
      expect.sum_p += q[0] + q[1] + q[2] + q[3];
      x0 = static_cast<int>(((x0 + i) % 1024 + 1024) % 1024);
      code_sum += code + next;
      code = next;
      half = bounds[3];
      expect.codes.emplace_back(kRefOrigin + half * 0.5 * kRefPeriod, code);
    }
    expect.phase = kTickDegrees * code_sum / (2.0 * windows) +
                   std::atan2(static_cast<double>(expect.sum_i),
                              static_cast<double>(expect.sum_q)) * 180.0 / kPi;
    expect.phase = std::fmod(expect.phase + 720.0, 360.0);
    long rounded = (2 * expect.sum_p + windows / 2) / windows;
    expect.fnom = static_cast<int>(std::min(1023L, std::max(0L, rounded)));
    plan.expected.push_back(expect);
  }
  return plan;
}

// ===========================================================================
// Reporting
// ===========================================================================

int g_passed = 0;
int g_failed = 0;

void check(bool ok, const std::string& name, const char* format, ...)
    __attribute__((format(printf, 3, 4)));

void check(bool ok, const std::string& name, const char* format, ...) {
  char text[512];
  va_list args;
  va_start(args, format);
  std::vsnprintf(text, sizeof text, format, args);
  va_end(args);
  std::printf("%s %-34s %s\n", ok ? "PASS" : "FAIL", name.c_str(), text);
  ok ? ++g_passed : ++g_failed;
}

double phase_degrees(const Outputs& out) { return out.phase * kPhaseLsb; }

// ===========================================================================
// Cases
// ===========================================================================

constexpr long kReleaseEdge = 3;

// Sinusoidal FM at one phase, one conversion
Conversion run_fm(Bench& bench, double f0, double fdev, double phi,
                  long frame, int tick, double offset = 0.37) {
  long release = kReleaseEdge;
  double t0 = ref_edge(release + 1);
  FmPhase cco(f0, fdev, t0, phi, offset + 1e4);
  bench.reset(&cco, release);
  return bench.convert(start_edge(release, frame, tick));
}

void case_typical(Bench& bench) {
  for (double phi : {28.125, 50.625, 73.125}) {
    Conversion c = run_fm(bench, 0.400, 0.150, phi, 1, 9);
    double error = wrap_degrees(phase_degrees(c.out) - phi);
    char name[64];
    std::snprintf(name, sizeof name, "a typical %.3f deg", phi);
    check(c.finished && std::fabs(error) <= 1.0 && !c.out.overrange, name,
          "decoded %.4f deg, error %+.4f deg, fnom %d, done %.2f ticks "
          "after tick 0 of the conversion frame",
          phase_degrees(c.out), error, c.out.fnom,
          (c.done_time - ref_edge(c.frame_edge)) / kRefPeriod);
  }
}

Counts falling_counts(int k) {
  return {100 + k % 3, 66 + k % 2, 94, 85 + (k % 4 == 1 ? 1 : 0)};
}

Counts rising_counts(int k) {
  return {100, 84 + k % 2, 85, 86 - (k % 3 == 0 ? 1 : 0)};
}

// x0 walks through these code bins, so that the windows see every code
// step from -7 to +7, the largest ones across the counter wrap.
Counts jumping_counts(int k) {
  static const int bins[16] = {7, 0, 7, 2, 6, 2, 7, 1, 7, 5, 7, 6, 5, 2, 4, 4};
  int from = k == 0 ? 512 : bins[k - 1] * 128 + 64 + k - 1;
  int to = bins[k] * 128 + 64 + k;
  int i = ((to - from) % 1024 + 1024 + 512) % 1024 - 512;
  int quarter = i / 4, spare = i - 4 * quarter, extra = 20 + k;
  return {180 + quarter + spare + extra, 180 + quarter, 180 - quarter,
          180 - quarter + extra};
}

// The code output must change exactly at the conversion frame edge and at
// the window starts where the planned code changes.
bool codes_match(const Conversion& c, const Expectation& expect) {
  std::vector<std::pair<double, int>> planned;
  int previous = c.codes.front().second;
  for (const auto& change : expect.codes)
    if (change.second != previous) {
      planned.push_back(change);
      previous = change.second;
    }
  if (planned.size() + 1 != c.codes.size()) return false;
  for (size_t i = 0; i < planned.size(); ++i)
    if (std::fabs(planned[i].first - c.codes[i + 1].first) > 1e-6 ||
        planned[i].second != c.codes[i + 1].second)
      return false;
  return true;
}

void check_whole(const std::string& name, const Conversion& c,
                 const Expectation& expect, int windows, bool wraps = false) {
  double error = wrap_degrees(phase_degrees(c.out) - expect.phase);
  double latency = 360.0 * kSyncEdges * windows / expect.sum_p;
  double with_latency = wrap_degrees(phase_degrees(c.out) + latency - expect.phase);
  bool ok = c.finished && std::fabs(error) <= 0.05 && c.out.fnom == expect.fnom &&
            c.out.overrange == wraps && codes_match(c, expect) &&
            std::fabs(with_latency) > 1.0;
  check(ok, name,
        "decoded %.4f, formula %.4f, error %+.4f deg, fnom %d/%d, "
        "sums I %ld Q %ld P %ld, %zu code changes, overrange %d, "
        "a %d-edge latency term would add %+.3f deg",
        phase_degrees(c.out), expect.phase, error, c.out.fnom, expect.fnom,
        expect.sum_i, expect.sum_q, expect.sum_p, c.codes.size() - 1,
        c.out.overrange, kSyncEdges, latency);
}

void case_whole_counts(Bench& bench) {
  struct Variant {
    const char* name;
    Counts (*counts)(int);
    bool wraps;
  };
  for (const Variant& v :
       {Variant{"b whole counts, codes falling", falling_counts, false},
        Variant{"b whole counts, codes rising", rising_counts, false},
        Variant{"b whole counts, steps -7 to +7", jumping_counts, true}}) {
    long start = start_edge(kReleaseEdge, 1, 9);
    WholeCountPlan plan = plan_whole_counts({conversion_frame(kReleaseEdge, start)},
                                            bench.windows(), 0.400, v.counts);
    PiecewisePhase cco(plan.times, plan.phases, 0.400);
    bench.reset(&cco, kReleaseEdge);
    Conversion c = bench.convert(start);
    check_whole(v.name, c, plan.expected[0], bench.windows(), v.wraps);
  }
}

void case_corners(Bench& bench) {
  for (double f0 : {0.250, 0.590})
    for (double fdev : {0.100, 0.200})
      for (double phi : {28.125, 73.125}) {
        Conversion c = run_fm(bench, f0, fdev, phi, 1, 9);
        double error = wrap_degrees(phase_degrees(c.out) - phi);
        char name[64];
        std::snprintf(name, sizeof name, "c F0 %.0f Fdev %.0f %.3f deg",
                      f0 * 1e3, fdev * 1e3, phi);
        check(c.finished && std::fabs(error) <= kCornerLimit && !c.out.overrange,
              name, "decoded %.4f deg, error %+.4f deg, fnom %d",
              phase_degrees(c.out), error, c.out.fnom);
      }
}

void case_overrange(Bench& bench) {
  Conversion in_range = run_fm(bench, 0.400, 0.150, 73.125, 1, 9);
  double error = wrap_degrees(phase_degrees(in_range.out) - 73.125);
  check(in_range.finished && !in_range.out.overrange && std::fabs(error) <= 0.1,
        "d 1024 windows at 73.125 deg", "decoded %.4f deg, error %+.4f deg, "
        "overrange %d, done after %.1f us", phase_degrees(in_range.out), error,
        in_range.out.overrange, (in_range.done_time - in_range.start_time) * 1e-3);
  Conversion beyond = run_fm(bench, 0.400, 0.150, 100.0, 1, 9);
  check(beyond.finished && beyond.out.overrange, "d 1024 windows at 100 deg",
        "decoded %.4f deg, overrange %d, code %d", phase_degrees(beyond.out),
        beyond.out.overrange, beyond.out.code);
}

void case_restart_whole(Bench& bench) {
  long first = start_edge(kReleaseEdge, 1, 9);
  long second = start_edge(kReleaseEdge, 24, 29);
  WholeCountPlan plan = plan_whole_counts(
      {conversion_frame(kReleaseEdge, first), conversion_frame(kReleaseEdge, second)},
      bench.windows(), 0.400, falling_counts);
  PiecewisePhase cco(plan.times, plan.phases, 0.400);
  bench.reset(&cco, kReleaseEdge);
  Conversion a = bench.convert(first);
  Conversion b = bench.convert(second);
  check_whole("e whole counts, start at tick 9", a, plan.expected[0], bench.windows());
  check_whole("e whole counts, start at tick 29", b, plan.expected[1], bench.windows());
  double difference = wrap_degrees(phase_degrees(b.out) - phase_degrees(a.out));
  check(a.finished && b.finished && std::fabs(difference) <= 0.05,
        "e whole counts, two starts", "difference %+.4f deg", difference);
}

void case_restart_fm(Bench& bench) {
  long release = kReleaseEdge;
  FmPhase cco(0.400, 0.150, ref_edge(release + 1), 50.625, 1e4 + 0.37);
  bench.reset(&cco, release);
  Conversion a = bench.convert(start_edge(release, 1, 9));
  Conversion b = bench.convert(start_edge(release, 1060, 22));
  double difference = wrap_degrees(phase_degrees(b.out) - phase_degrees(a.out));
  check(a.finished && b.finished && std::fabs(difference) <= 0.05,
        "e 1024 windows FM, two starts", "decoded %.4f and %.4f deg, "
        "difference %+.4f deg", phase_degrees(a.out), phase_degrees(b.out),
        difference);
}

// The split counter against a plain up/down counter, edge by edge
void case_counter(Vkimpad_logic_tb* top) {
  std::mt19937 random(20261221);
  const long edges = 400000;
  std::vector<uint8_t> down(edges + 1);
  for (long e = 0; e <= edges;) {
    uint8_t value = random() & 1;
    long run = 1 + random() % 24;
    for (long i = 0; i < run && e <= edges; ++i) down[e++] = value;
  }

  auto drive = [&](int clock, int chain, long e) {
    top->counter_in = static_cast<uint8_t>((clock << 4) | (((chain >> 2) & 1) << 3) |
                                           (((chain >> 1) & 1) << 2) |
                                           (down[e + 1] << 1) | down[e]);
    top->eval();
  };

  // Start released, then clear, so that the reset sees a falling edge.
  int chain = 7, model = 512;
  long mismatches = 0, clears = 1, first = -1;
  drive(0, chain, 0);
  chain = 0;
  for (long e = 0; e < edges; ++e) {
    if (random() % 3000 == 0) {
      chain = 0;
      ++clears;
    }
    drive(0, chain, e);
    int clear_n = (chain >> 2) & 1;
    int expected = clear_n ? (model + (down[e] ? 1023 : 1)) & 1023 : 512;
    if (top->counter_next != expected) {
      if (first < 0) first = e;
      ++mismatches;
    }
    drive(1, chain, e);
    model = expected;
    chain = ((chain << 1) | 1) & 7;
  }
  check(mismatches == 0, "f split counter equivalence",
        "%ld edges, %ld clears, %ld mismatches (first at edge %ld)", edges,
        clears, mismatches, first);
}

}  // namespace

int main(int argc, char** argv) {
  Verilated::commandArgs(argc, argv);
  auto context = std::make_unique<VerilatedContext>();
  auto top = std::make_unique<Vkimpad_logic_tb>(context.get());
  Bench short_bench(top.get(), false);
  Bench long_bench(top.get(), true);

  case_typical(short_bench);
  case_whole_counts(short_bench);
  case_corners(short_bench);
  case_overrange(long_bench);
  case_restart_whole(short_bench);
  case_restart_fm(long_bench);
  case_counter(top.get());

  std::printf("%d passed, %d failed\n", g_passed, g_failed);
  return g_failed == 0 ? 0 : 1;
}
