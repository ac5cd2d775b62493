// ---------------------------------------------------------------------------
// kimpad_logic_tb.cpp   Verilator driver of the logic testbench
// ---------------------------------------------------------------------------

#include <cstdint>
#include <cstdio>
#include <cstring>
#include <memory>
#include <random>
#include <string>
#include <vector>

#include "Vkimpad_logic_tb.h"
#include "verilated.h"

namespace {

// ===========================================================================
// Case and record files
// ===========================================================================

constexpr char kCaseMagic[8]   = {'K', 'I', 'M', 'P', 'A', 'D', 'C', '1'};
constexpr int  kPinStart       = 0;
constexpr int  kPinReset       = 1;
constexpr int  kPinRef         = 2;
constexpr int  kPinCco         = 3;

struct Control {
  double  time;
  int64_t pin;
  int64_t value;
};

struct Record {
  double   time;
  uint64_t word;
};

struct Case {
  int64_t              windows = 0;
  double               ref_origin = 0;
  double               ref_period = 0;
  double               stop = 0;
  int64_t              cco_level = 0;
  std::vector<double>  edges;
  std::vector<Control> controls;
};

template <typename T>
bool read_value(FILE* file, T& value) {
  return std::fread(&value, sizeof value, 1, file) == 1;
}

template <typename T>
bool read_vector(FILE* file, std::vector<T>& values) {
  int64_t count = 0;
  if (!read_value(file, count) || count < 0 || count > (int64_t{1} << 32)) return false;
  values.resize(static_cast<size_t>(count));
  return count == 0 ||
         std::fread(values.data(), sizeof(T), values.size(), file) == values.size();
}

bool read_case(const char* path, Case& item) {
  FILE* file = std::fopen(path, "rb");
  if (!file) return false;
  char magic[8];
  bool ok = std::fread(magic, 1, sizeof magic, file) == sizeof magic &&
            std::memcmp(magic, kCaseMagic, sizeof magic) == 0 &&
            read_value(file, item.windows) && read_value(file, item.ref_origin) &&
            read_value(file, item.ref_period) && read_value(file, item.stop) &&
            read_value(file, item.cco_level) && read_vector(file, item.edges) &&
            read_vector(file, item.controls);
  char extra;
  ok = ok && std::fread(&extra, 1, 1, file) == 0;
  std::fclose(file);
  return ok && (item.windows == 16 || item.windows == 1024) && item.ref_period > 0;
}

// ===========================================================================
// Replay of one case
// ===========================================================================

// Every pin change is one event. On equal times a control goes first, then
// the reference clock, then the CCO clock.
int replay(const char* case_path, const char* record_path) {
  Case item;
  if (!read_case(case_path, item)) {
    std::fprintf(stderr, "cannot read case file %s\n", case_path);
    return 2;
  }

  auto context = std::make_unique<VerilatedContext>();
  auto top = std::make_unique<Vkimpad_logic_tb>(context.get());
  const bool long_run = item.windows == 1024;
  uint32_t pins = item.cco_level ? (1u << kPinCco) : 0u;

  auto output = [&]() -> uint64_t {
    return long_run ? top->long_pins_out : top->short_pins_out;
  };
  auto apply = [&]() {
    if (long_run) top->long_pins_in = pins;
    else          top->short_pins_in = pins;
    top->eval();
  };
  auto set_pin = [&](int pin, bool value) {
    pins = value ? (pins | (1u << pin)) : (pins & ~(1u << pin));
    apply();
  };

  std::vector<Record> records;
  apply();
  records.push_back({0.0, output()});

  size_t next_edge = 0, next_control = 0;
  int64_t ref_half = 0;
  while (true) {
    double ref_time = item.ref_origin + ref_half * 0.5 * item.ref_period;
    double edge_time = next_edge < item.edges.size() ? item.edges[next_edge] : 1e300;
    double control_time =
        next_control < item.controls.size() ? item.controls[next_control].time : 1e300;
    double now = std::min(ref_time, std::min(edge_time, control_time));
    if (now > item.stop) break;

    if (control_time <= ref_time && control_time <= edge_time) {
      const Control& control = item.controls[next_control++];
      if (control.pin != kPinStart && control.pin != kPinReset) {
        std::fprintf(stderr, "unknown control pin %ld\n", static_cast<long>(control.pin));
        return 2;
      }
      set_pin(static_cast<int>(control.pin), control.value != 0);
    } else if (ref_time <= edge_time) {
      set_pin(kPinRef, (ref_half & 1) == 0);
      ++ref_half;
    } else {
      set_pin(kPinCco, (pins & (1u << kPinCco)) == 0);
      ++next_edge;
    }

    uint64_t word = output();
    if (word != records.back().word) records.push_back({now, word});
  }

  FILE* file = std::fopen(record_path, "wb");
  if (!file) {
    std::fprintf(stderr, "cannot write %s\n", record_path);
    return 2;
  }
  bool ok = std::fwrite(records.data(), sizeof(Record), records.size(), file) ==
            records.size();
  ok = std::fclose(file) == 0 && ok;
  std::printf("replayed %zu CCO edges, %zu output changes\n", next_edge, records.size());
  return ok ? 0 : 2;
}

// ===========================================================================
// Split counter against a plain up/down counter
// ===========================================================================

int counter_check() {
  auto context = std::make_unique<VerilatedContext>();
  auto top = std::make_unique<Vkimpad_logic_tb>(context.get());
  std::mt19937 random(20261221);
  const long edges = 400000;
  std::vector<uint8_t> down(edges + 1);
  for (long e = 0; e <= edges;) {
    uint8_t value = random() & 1;
    long run = 1 + random() % 24;
    for (long i = 0; i < run && e <= edges; ++i) down[e++] = value;
  }

  auto drive = [&](int clock, int chain, long e) {
    top->counter_in = static_cast<uint8_t>((clock << 2) | (((chain >> 2) & 1) << 1) | down[e]);
    top->eval();
  };
  auto count = [&]() { return (4 * top->counter_high + top->counter_low - 3) & 1023; };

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
    drive(1, chain, e);
    if (count() != expected) {
      if (first < 0) first = e;
      ++mismatches;
    }
    model = expected;
    chain = ((chain << 1) | 1) & 7;
  }
  std::printf("%s counter_equivalence %ld edges, %ld clears, %ld mismatches (first at %ld)\n",
              mismatches == 0 ? "PASS" : "FAIL", edges, clears, mismatches, first);
  return mismatches == 0 ? 0 : 1;
}

// ===========================================================================
// Counter release skewed against the quarter index
// ===========================================================================

// The release and the B0 change of the index leave the reference domain on
// one edge, but either may reach the CCO domain one edge before the other.
// skew is the release's lead in CCO edges.
std::vector<int> capture_snapshots(int skew, int quarter_edges, int quarters) {
  auto context = std::make_unique<VerilatedContext>();
  auto top = std::make_unique<Vkimpad_logic_tb>(context.get());
  int clk = 0, rst_n = 0, clear = 0, quarter = 0;
  auto apply = [&]() {
    top->capture_in = static_cast<uint8_t>((clk << 4) | (rst_n << 3) | (clear << 2) | quarter);
    top->eval();
  };
  std::vector<int> snapshots;
  int ready = 0;
  auto edge = [&]() {
    clk = 1;
    apply();
    int now = (top->capture_out >> 10) & 1;
    if (now != ready) {
      ready = now;
      snapshots.push_back(top->capture_out & 1023);
    }
    clk = 0;
    apply();
  };

  apply();
  for (int i = 0; i < 4; ++i) edge();
  rst_n = 1;
  apply();
  for (int i = 0; i < 6; ++i) edge();

  // arming: clear with the index moving to the up quarter 01
  clear = 1;
  quarter = 1;
  apply();
  for (int i = 0; i < 10; ++i) edge();

  // B0 with the release skewed by whole CCO edges
  static const int gray[4] = {0, 1, 3, 2};
  int lead = skew > 0 ? skew : 0, lag = skew < 0 ? -skew : 0;
  for (int i = 0; i < lag; ++i) {
    if (i == 0) { quarter = gray[0]; apply(); }
    edge();
  }
  clear = 0;
  apply();
  for (int i = 0; i < lead; ++i) edge();
  quarter = gray[0];
  apply();
  for (int q = 1; q <= quarters; ++q) {
    for (int i = 0; i < quarter_edges - (q == 1 ? lag : 0); ++i) edge();
    quarter = gray[q % 4];
    apply();
  }
  for (int i = 0; i < 20; ++i) edge();
  return snapshots;
}

int skew_check() {
  const int quarter_edges = 40, quarters = 8;
  int failures = 0;
  for (int skew : {0, 1, -1}) {
    std::vector<int> got = capture_snapshots(skew, quarter_edges, quarters);

    // The arming snapshot holds the reset count. x0 gains one count when the
    // release leads, and quarter 0 loses one edge when it lags.
    std::vector<int> expected = {512, skew > 0 ? 513 : 512};
    for (int q = 0; q < quarters; ++q) {
      int count = quarter_edges - (q == 0 && skew < 0 ? 1 : 0);
      int up = (q % 4) < 2 ? 1 : -1;
      expected.push_back((expected.back() + up * count + 1024) % 1024);
    }
    bool ok = got == expected;
    failures += ok ? 0 : 1;
    std::string text;
    for (int value : got) text += " " + std::to_string(value);
    std::printf("%s release_skew_%+d snapshots%s\n", ok ? "PASS" : "FAIL", skew, text.c_str());
  }
  return failures == 0 ? 0 : 1;
}

}  // namespace

int main(int argc, char** argv) {
  Verilated::commandArgs(argc, argv);
  std::string mode = argc > 1 ? argv[1] : "";
  if (mode == "replay" && argc == 4) return replay(argv[2], argv[3]);
  if (mode == "counter" && argc == 2) return counter_check();
  if (mode == "skew" && argc == 2) return skew_check();
  std::fprintf(stderr, "usage: %s replay CASE RECORD | counter | skew\n", argv[0]);
  return 2;
}
