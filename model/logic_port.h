#pragma once

#include <cstdint>
#include <memory>

namespace posring {

struct LogicSetup {
  int n = 24;
  bool preset = true;        // start tracking from preset_band and preset_fine, no calibration
  int preset_band = 0;
  int preset_fine = 0;
  int shift_k = 0;           // k = 4 + shift_k
  bool sigma_delta = true;
};

struct LogicOutputs {
  uint32_t ctrl = 0;
  bool inj_en = false, det_en = false, run = false, div_rstn = false, lock = false;
  bool cal_fail = false, ref_lost = false;
  int band = 0, fine = 0;
};

// Every access to the Verilated posring_ctrl goes through this class, so a change of the logic's
// ports stays in logic_port.cpp. The set-up is written over APB on clk_ref, one register a
// transfer, from the first rising edges after reset.
class LogicPort {
 public:
  explicit LogicPort(const LogicSetup& setup);
  ~LogicPort();

  void clk_ref(bool level);
  void clk_pre(bool level);
  void late(bool level);
  void standby(bool level);
  bool configured() const;
  LogicOutputs outputs() const;

 private:
  struct Impl;
  std::unique_ptr<Impl> impl_;
};

}  // namespace posring
