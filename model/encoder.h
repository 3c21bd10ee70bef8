#pragma once

#include <cstdint>
#include <string>
#include <vector>

namespace posring {

// rtl/posring_enc.sv: thermometer bands and the greedy fine conversion against the band's weights.
// The table's shape (bands, ranks, fine_bits) comes from the file.
class Encoder {
 public:
  static Encoder load(const std::string& path);
  uint32_t ctrl(int band, int fine) const;
  int fine_max(int band) const;
  int bands() const { return static_cast<int>(weights_.size()); }
  int ranks() const { return weights_.empty() ? 0 : static_cast<int>(weights_[0].size()); }
  int fine_bits() const { return fine_bits_; }

  // tri-state t in stage t % 4 + 1; rank 8 on C15, the line stage 4's missing tri-state leaves
  static int tristate_line(int t) { return 4 * (t % 4) + t / 4; }
  static int rank_line(int r) { return r < 8 ? 16 + r : 15; }

 private:
  std::vector<std::vector<int>> weights_;
  int fine_bits_ = 0;
};

}  // namespace posring
