#pragma once

#include <array>
#include <string>
#include <vector>

namespace posring {

enum Edge { kRise = 0, kFall = 1 };
enum Quantity { kDelay = 0, kSlew = 1 };

constexpr int kStages = 5;
constexpr int kStates = 20;

// q = value[state] + a * (slew_in - ref) + b_va * VA' + b_vb * VB' + b_on * (on' - 2), primes the
// next stage's AOI lines and tri-states on
struct Slope {
  double ref = 0, a = 0, b_va = 0, b_vb = 0, b_on = 0;
};

struct InjectionPoint {
  double e;      // S4 fall less INJN fall
  double out;    // S5 rise less INJN fall
  double slew;   // S5 rise, 20-80%
  int late;      // detector's decision at this e
  int runt;      // S5 fell again before S4 fell
  double s4_slew;
};

struct KickPoint {
  int node;
  int edge;       // the node's rise (0) or fall (1) that the kick sits about
  double phase;   // after the S5 rise that precedes the kick
  double h;       // timing shift per charge, s/C
  double white;   // noise current into the node at this bias point, A^2/Hz
  double flicker; // S = flicker / f
  double width;   // share of the cycle the kick stands for
};

struct Tables {
  std::string corner;
  double vdd = 0, fref = 25e6;
  // stage 1..5 (index 0..4), edge, quantity, state
  std::array<std::array<std::array<std::vector<double>, 2>, 2>, kStages> value;
  std::array<std::array<std::array<Slope, 2>, 2>, kStages> slope;
  bool has_path = false;
  int code_band = -1, code_fine = -1;
  double period = 0, latency = 0, wp = 0, sclk = 0;
  double start = 0, start_s4 = 0, d5_rise = 0;  // ring start: first S5 fall and S4 fall after REF
  double theta = 0, theta_bracket = 0, det_sigma = 0, regen_tau = 0, regen_t0 = 0;
  std::vector<InjectionPoint> inject;
  double inject_s4_slew = 0;
  std::vector<KickPoint> kicks;
  double kick_period = 0;

  static Tables load(const std::string& path);
  bool has_state(int stage, int state) const;
};

}  // namespace posring
