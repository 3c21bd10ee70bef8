#include "logic_port.h"

#include <deque>
#include <stdexcept>
#include <string>
#include <utility>

#include "Vposring_ctrl.h"
#include "verilated.h"

namespace posring {

namespace {

// register map of posring_ctrl
constexpr uint8_t kRegCtrl = 0x00;      // run, sigma-delta, freeze
constexpr uint8_t kRegN = 0x04;
constexpr uint8_t kRegTrack = 0x08;     // shift k
constexpr uint8_t kRegOverride = 0x10;  // band [4:0], fine [16:8], preset [24]
constexpr int kOverrideBandBits = 5;
constexpr int kOverrideFine = 8;
constexpr int kOverrideFineBits = 9;
constexpr int kOverridePreset = 24;

}  // namespace

struct LogicPort::Impl {
  VerilatedContext context;
  Vposring_ctrl top{&context};
  std::deque<std::pair<uint8_t, uint32_t>> writes;
  enum { kIdle, kSetup, kAccess } phase = kIdle;
};

LogicPort::LogicPort(const LogicSetup& s) : impl_(new Impl) {
  if (s.n < 12 || s.n > 24) throw std::runtime_error("logic: N out of 12..24");
  // the fields' widths only: the logic clamps a code above the top band or its rail, and flags it
  if (s.preset_band < 0 || s.preset_band >= (1 << kOverrideBandBits) || s.preset_fine < 0 ||
      s.preset_fine >= (1 << kOverrideFineBits))
    throw std::runtime_error("logic: preset code out of range");
  auto& top = impl_->top;
  top.clk_ref = 0;
  top.clk_pre = 0;
  top.late = 0;
  top.standby = 0;
  top.psel = 0;
  top.penable = 0;
  top.pwrite = 0;
  top.paddr = 0;
  top.pwdata = 0;
  top.rst_n = 0;
  top.eval();
  top.rst_n = 1;
  top.eval();
  auto& w = impl_->writes;
  w.push_back({kRegN, static_cast<uint32_t>(s.n)});
  w.push_back({kRegTrack, static_cast<uint32_t>(s.shift_k & 7)});
  if (s.preset)
    w.push_back({kRegOverride, static_cast<uint32_t>(s.preset_band) |
                                   (static_cast<uint32_t>(s.preset_fine) << kOverrideFine) |
                                   (1u << kOverridePreset)});
  w.push_back({kRegCtrl, 1u | (s.sigma_delta ? 2u : 0u)});
}

LogicPort::~LogicPort() { impl_->top.final(); }

void LogicPort::clk_ref(bool level) {
  auto& m = *impl_;
  auto& top = m.top;
  if (!level) {
    top.clk_ref = 0;
    top.eval();
    return;
  }
  bool completing = m.phase == Impl::kAccess && top.pready;
  bool refused = completing && top.pslverr;
  top.clk_ref = 1;
  top.eval();
  if (completing) {
    auto done = m.writes.front();
    m.writes.pop_front();
    top.psel = 0;
    top.penable = 0;
    top.pwrite = 0;
    m.phase = Impl::kIdle;
    if (refused) throw std::runtime_error("logic: APB write to " + std::to_string(done.first) + " refused");
  } else if (m.phase == Impl::kSetup) {
    top.penable = 1;
    m.phase = Impl::kAccess;
  }
  if (m.phase == Impl::kIdle && !m.writes.empty()) {
    top.psel = 1;
    top.penable = 0;
    top.pwrite = 1;
    top.paddr = m.writes.front().first;
    top.pwdata = m.writes.front().second;
    m.phase = Impl::kSetup;
  }
  top.eval();
}

void LogicPort::clk_pre(bool level) {
  impl_->top.clk_pre = level;
  impl_->top.eval();
}

void LogicPort::late(bool level) {
  impl_->top.late = level;
  impl_->top.eval();
}

void LogicPort::standby(bool level) {
  impl_->top.standby = level;
  impl_->top.eval();
}

bool LogicPort::configured() const { return impl_->writes.empty(); }

LogicOutputs LogicPort::outputs() const {
  const auto& top = impl_->top;
  LogicOutputs o;
  o.ctrl = top.ctrl;
  o.inj_en = top.inj_en;
  o.det_en = top.det_en;
  o.run = top.run;
  o.div_rstn = top.div_rstn;
  o.lock = top.lock;
  o.cal_fail = top.cal_fail;
  o.ref_lost = top.ref_lost;
  o.band = top.band;
  o.fine = top.fine;
  return o;
}

}  // namespace posring
