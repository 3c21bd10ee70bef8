#include "encoder.h"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace posring {

Encoder Encoder::load(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error(path + ": cannot be read");
  std::stringstream buf;
  buf << in.rdbuf();
  std::string text = buf.str();
  auto at = text.find("\"weights\"");
  if (at == std::string::npos) throw std::runtime_error(path + ": no weights");
  auto open = text.find('[', at);
  if (open == std::string::npos) throw std::runtime_error(path + ": no weights");
  std::vector<int> numbers;
  int depth = 0;
  for (size_t i = open; i < text.size();) {
    char ch = text[i];
    if (ch == '[') ++depth;
    if (ch == ']' && --depth == 0) break;
    if (std::isdigit(static_cast<unsigned char>(ch))) {
      size_t j = i;
      while (j < text.size() && std::isdigit(static_cast<unsigned char>(text[j]))) ++j;
      numbers.push_back(std::stoi(text.substr(i, j - i)));
      i = j;
      continue;
    }
    ++i;
  }
  if (numbers.size() != 17 * 8) throw std::runtime_error(path + ": weights are not 17 bands of 8");
  Encoder e;
  for (int b = 0; b < 17; ++b)
    for (int r = 0; r < 8; ++r) e.weights_[b][r] = numbers[8 * b + r];
  return e;
}

uint32_t Encoder::ctrl(int band, int fine) const {
  if (band < 0 || band > 16 || fine < 0 || fine > 255) throw std::runtime_error("encoder: code out of range");
  uint32_t c = 0;
  for (int t = 0; t < band; ++t) c |= 1u << (4 * (t % 4) + t / 4);
  int rest = fine;
  for (int r = 7; r >= 0; --r)
    if (rest >= weights_[band][r]) {
      c |= 1u << (16 + r);
      rest -= weights_[band][r];
    }
  return c;
}

int Encoder::fine_max(int band) const {
  int sum = 0;
  for (int w : weights_[band]) sum += w;
  return std::min(sum, 255);
}

}  // namespace posring
