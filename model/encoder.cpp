#include "encoder.h"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace posring {

namespace {

// the integer after "key": in a flat JSON object
int json_int(const std::string& text, const std::string& key, const std::string& path) {
  auto at = text.find("\"" + key + "\"");
  if (at == std::string::npos) throw std::runtime_error(path + ": no " + key);
  at = text.find(':', at);
  while (at < text.size() && !std::isdigit(static_cast<unsigned char>(text[at]))) ++at;
  if (at >= text.size()) throw std::runtime_error(path + ": " + key + " is not a number");
  size_t end = at;
  while (end < text.size() && std::isdigit(static_cast<unsigned char>(text[end]))) ++end;
  return std::stoi(text.substr(at, end - at));
}

}  // namespace

Encoder Encoder::load(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error(path + ": cannot be read");
  std::stringstream buf;
  buf << in.rdbuf();
  std::string text = buf.str();

  // weights: a list of bands, each a list of rank weights
  auto at = text.find("\"weights\"");
  if (at == std::string::npos) throw std::runtime_error(path + ": no weights");
  auto open = text.find('[', at);
  if (open == std::string::npos) throw std::runtime_error(path + ": no weights");
  Encoder e;
  e.fine_bits_ = json_int(text, "fine_bits", path);
  int depth = 0;
  for (size_t i = open; i < text.size();) {
    char ch = text[i];
    if (ch == '[') {
      if (++depth == 2) e.weights_.emplace_back();
      if (depth > 2) throw std::runtime_error(path + ": weights nested too deep");
    }
    if (ch == ']' && --depth == 0) break;
    if (std::isdigit(static_cast<unsigned char>(ch))) {
      if (depth != 2) throw std::runtime_error(path + ": a weight outside a band");
      size_t j = i;
      while (j < text.size() && std::isdigit(static_cast<unsigned char>(text[j]))) ++j;
      e.weights_.back().push_back(std::stoi(text.substr(i, j - i)));
      i = j;
      continue;
    }
    ++i;
  }

  // the shape must fit the 24 lines: bands - 1 tri-states, and no line taken twice
  if (e.fine_bits_ < 1 || e.fine_bits_ > 16) throw std::runtime_error(path + ": fine_bits out of 1..16");
  if (e.weights_.empty()) throw std::runtime_error(path + ": no bands");
  for (const auto& row : e.weights_)
    if (row.size() != e.weights_[0].size()) throw std::runtime_error(path + ": bands of unequal rank counts");
  uint32_t used = 0;
  auto take = [&](int line) {
    if (line < 0 || line > 23 || (used >> line & 1u)) throw std::runtime_error(path + ": table shape does not fit the lines");
    used |= 1u << line;
  };
  for (int t = 0; t < e.bands() - 1; ++t) take(tristate_line(t));
  for (int r = 0; r < e.ranks(); ++r) take(rank_line(r));
  return e;
}

uint32_t Encoder::ctrl(int band, int fine) const {
  if (band < 0 || band >= bands() || fine < 0 || fine >= (1 << fine_bits_))
    throw std::runtime_error("encoder: code out of range");
  uint32_t c = 0;
  for (int t = 0; t < band; ++t) c |= 1u << tristate_line(t);
  int rest = fine;
  for (int r = ranks() - 1; r >= 0; --r)
    if (rest >= weights_[band][r]) {
      c |= 1u << rank_line(r);
      rest -= weights_[band][r];
    }
  return c;
}

int Encoder::fine_max(int band) const {
  int sum = 0;
  for (int w : weights_.at(band)) sum += w;
  return std::min(sum, (1 << fine_bits_) - 1);
}

}  // namespace posring
