#pragma once

#include <array>
#include <cstdint>
#include <string>

namespace posring {

// rtl/posring_enc.sv: thermometer bands and the greedy fine conversion against the band's weights
class Encoder {
 public:
  static Encoder load(const std::string& path);
  uint32_t ctrl(int band, int fine) const;
  int fine_max(int band) const;

 private:
  std::array<std::array<int, 8>, 17> weights_{};
};

}  // namespace posring
