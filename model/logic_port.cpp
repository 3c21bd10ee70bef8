#include "logic_port.h"

#include <deque>
#include <stdexcept>
#include <string>
#include <vector>

#include "Vposring_ctrl.h"
#include "verilated.h"

namespace posring {

namespace {
constexpr uint8_t kNap = 0x20;          // bound [3:0], slip [14:8], trials [19:16], trim [24]
constexpr uint32_t kNapBound = 5;
constexpr uint32_t kNapTrim = 1u << 24;
}  // namespace

struct LogicPort::Impl {
  VerilatedContext context;
  Vposring_ctrl top{&context};
  std::vector<ApbTransfer> transfers;
  std::deque<int> queue;
  int setup_count = 0;       // the first transfers are the set-up: a refusal there is an error
  int override_write = -1;
  int edges = 0;
  enum { kIdle, kSetup, kAccess } phase = kIdle;

  int add(uint8_t addr, uint32_t data, bool write) {
    ApbTransfer x;
    x.addr = addr;
    x.data = data;
    x.write = write;
    transfers.push_back(x);
    queue.push_back(static_cast<int>(transfers.size()) - 1);
    return static_cast<int>(transfers.size()) - 1;
  }
};

LogicPort::LogicPort(const LogicSetup& s) : impl_(new Impl) {
  if (s.n < 12 || s.n > 24) throw std::runtime_error("logic: N out of 12..24");
  if (s.preset_band < 0 || s.preset_fine < 0) throw std::runtime_error("logic: negative preset code");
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
  auto& m = *impl_;
  m.add(reg::kN, static_cast<uint32_t>(s.n), true);
  m.add(reg::kTrack, static_cast<uint32_t>(s.shift_k & 7), true);
  if (s.preset) {
    uint32_t word = static_cast<uint32_t>(s.preset_band) |
                    (static_cast<uint32_t>(s.preset_fine) << reg::kOverrideFineShift) |
                    (1u << reg::kOverridePresetBit);
    m.override_write = m.add(reg::kOverride, word, true);
    m.add(reg::kOverride, 0, false);
    // with the override codes the restart word's trim runs only on request
    m.add(kNap, kNapBound | kNapTrim, true);
  }
  m.add(reg::kCtrl, 1u | (s.sigma_delta ? 2u : 0u), true);
  m.setup_count = static_cast<int>(m.transfers.size());
}

LogicPort::~LogicPort() { impl_->top.final(); }

int LogicPort::write(uint8_t addr, uint32_t data) { return impl_->add(addr, data, true); }

int LogicPort::read(uint8_t addr) { return impl_->add(addr, 0, false); }

const ApbTransfer& LogicPort::transfer(int id) const {
  if (id < 0 || id >= static_cast<int>(impl_->transfers.size())) throw std::runtime_error("logic: no such transfer");
  return impl_->transfers[id];
}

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
  uint32_t rdata = top.prdata;
  top.clk_ref = 1;
  top.eval();
  ++m.edges;
  if (completing) {
    int id = m.queue.front();
    m.queue.pop_front();
    auto& x = m.transfers[id];
    x.done = true;
    x.refused = refused;
    x.rdata = rdata;
    x.edge = m.edges;
    top.psel = 0;
    top.penable = 0;
    top.pwrite = 0;
    m.phase = Impl::kIdle;
    if (id < m.setup_count && refused)
      throw std::runtime_error("logic: APB set-up transfer to " + std::to_string(x.addr) + " refused");
    // the override read back shows whether the preset code fits the register's fields
    if (id < m.setup_count && !x.write && x.addr == reg::kOverride && m.override_write >= 0 &&
        x.rdata != m.transfers[m.override_write].data)
      throw std::runtime_error("logic: the preset code does not fit the OVERRIDE register");
  } else if (m.phase == Impl::kSetup) {
    top.penable = 1;
    m.phase = Impl::kAccess;
  }
  if (m.phase == Impl::kIdle && !m.queue.empty()) {
    const auto& x = m.transfers[m.queue.front()];
    top.psel = 1;
    top.penable = 0;
    top.pwrite = x.write;
    top.paddr = x.addr;
    top.pwdata = x.write ? x.data : 0;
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

bool LogicPort::configured() const {
  return impl_->queue.empty() || impl_->queue.front() >= impl_->setup_count;
}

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
