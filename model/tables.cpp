#include "tables.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace posring {

namespace {

[[noreturn]] void bad(const std::string& path, int line, const std::string& why) {
  throw std::runtime_error(path + ":" + std::to_string(line) + ": " + why);
}

int edge_of(const std::string& s, const std::string& path, int line) {
  if (s == "rise") return kRise;
  if (s == "fall") return kFall;
  bad(path, line, "edge must be rise or fall, not " + s);
}

int quantity_of(const std::string& s, const std::string& path, int line) {
  if (s == "delay") return kDelay;
  if (s == "slew") return kSlew;
  bad(path, line, "quantity must be delay or slew, not " + s);
}

}  // namespace

Tables Tables::load(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error(path + ": cannot be read");
  Tables t;
  for (auto& s : t.value)
    for (auto& e : s)
      for (auto& q : e) q.assign(kStates, std::nan(""));

  std::string text;
  int line = 0;
  bool seen_slope = false;
  while (std::getline(in, text)) {
    ++line;
    if (text.empty() || text[0] == '#') continue;
    std::istringstream row(text);
    std::string key;
    row >> key;
    auto need = [&](auto&... values) {
      ((row >> values), ...);
      if (row.fail()) bad(path, line, "too few or garbled fields in a " + key + " row");
    };

    if (key == "corner") {
      need(t.corner);
    } else if (key == "vdd") {
      need(t.vdd);
    } else if (key == "fref") {
      need(t.fref);
    } else if (key == "stage") {
      int stage, state;
      std::string edge, quantity;
      double v;
      need(stage, edge, quantity, state, v);
      if (stage < 1 || stage > kStages) bad(path, line, "stage out of range");
      int limit = stage == 5 ? 1 : kStates;
      if (state < 0 || state >= limit) bad(path, line, "state out of range");
      if (!std::isfinite(v)) bad(path, line, "value not finite");
      t.value[stage - 1][edge_of(edge, path, line)][quantity_of(quantity, path, line)][state] = v;
    } else if (key == "slope") {
      int stage;
      std::string edge, quantity;
      Slope s;
      need(stage, edge, quantity, s.ref, s.a, s.b_va, s.b_vb, s.b_on);
      if (stage < 1 || stage > kStages) bad(path, line, "stage out of range");
      t.slope[stage - 1][edge_of(edge, path, line)][quantity_of(quantity, path, line)] = s;
      seen_slope = true;
    } else if (key == "code") {
      need(t.code_band, t.code_fine);
    } else if (key == "period") {
      need(t.period);
      t.has_path = true;
    } else if (key == "latency") {
      need(t.latency);
    } else if (key == "wp") {
      need(t.wp);
    } else if (key == "start") {
      need(t.start, t.start_s4, t.d5_rise);
    } else if (key == "sclk") {
      need(t.sclk);
    } else if (key == "theta") {
      need(t.theta, t.theta_bracket);
    } else if (key == "det_sigma") {
      need(t.det_sigma);
    } else if (key == "det_regen") {
      need(t.regen_tau, t.regen_t0);
    } else if (key == "inject") {
      InjectionPoint p;
      need(p.e, p.out, p.slew, p.late, p.runt, p.s4_slew);
      t.inject.push_back(p);
    } else if (key == "inject_s4slew") {
      need(t.inject_s4_slew);
    } else if (key == "isf") {
      KickPoint k;
      need(k.node, k.edge, k.phase, k.h, k.white, k.flicker, k.width);
      if (k.node < 1 || k.node > kStages) bad(path, line, "kick node out of range");
      t.kicks.push_back(k);
    } else if (key == "isf_period") {
      need(t.kick_period);
    } else {
      bad(path, line, "unknown row " + key);
    }
  }

  // stage 5 whole; an AOI state may be missing (only the bands in use are measured), but never
  // its slew without its delay
  for (int e = 0; e < 2; ++e)
    for (int q = 0; q < 2; ++q)
      if (!std::isfinite(t.value[4][e][q][0]))
        throw std::runtime_error(path + ": stage 5 has no " + (q ? "slew" : "delay"));
  int measured = 0;
  for (int s = 0; s < 4; ++s)
    for (int j = 0; j < kStates; ++j) {
      bool any = false, all = true;
      for (int e = 0; e < 2; ++e)
        for (int q = 0; q < 2; ++q) {
          bool v = std::isfinite(t.value[s][e][q][j]);
          any = any || v;
          all = all && v;
        }
      if (any && !all)
        throw std::runtime_error(path + ": stage " + std::to_string(s + 1) + " state " + std::to_string(j) +
                                 " lacks an edge or a slew");
      measured += all;
    }
  if (measured == 0) throw std::runtime_error(path + ": no AOI stage state");
  if (!seen_slope) throw std::runtime_error(path + ": no slope rows");
  if (t.vdd <= 0) throw std::runtime_error(path + ": no vdd row");

  if (t.has_path) {
    if (t.latency <= 0 || t.wp <= 0 || t.period <= 0)
      throw std::runtime_error(path + ": latency, wp and period must be positive");
    std::sort(t.inject.begin(), t.inject.end(),
              [](const InjectionPoint& a, const InjectionPoint& b) { return a.e < b.e; });
    int clean = 0;
    for (auto& p : t.inject) clean += !p.runt;
    if (clean < 8) throw std::runtime_error(path + ": fewer than 8 injection points");
    if (t.code_band < 0) throw std::runtime_error(path + ": no code row");
  }
  return t;
}

}  // namespace posring

namespace posring {

bool Tables::has_state(int stage, int state) const {
  return std::isfinite(value[stage - 1][kRise][kDelay][state]);
}

}  // namespace posring
