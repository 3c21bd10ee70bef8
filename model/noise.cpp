#include "noise.h"

#include <cmath>
#include <complex>
#include <map>
#include <stdexcept>

namespace posring {

namespace {

void fft(std::vector<std::complex<double>>& a) {
  const size_t n = a.size();
  for (size_t i = 1, j = 0; i < n; ++i) {
    size_t bit = n >> 1;
    for (; j & bit; bit >>= 1) j ^= bit;
    j ^= bit;
    if (i < j) std::swap(a[i], a[j]);
  }
  for (size_t len = 2; len <= n; len <<= 1) {
    double ang = -2 * M_PI / static_cast<double>(len);
    std::complex<double> w(std::cos(ang), std::sin(ang));
    for (size_t i = 0; i < n; i += len) {
      std::complex<double> u(1, 0);
      for (size_t k = 0; k < len / 2; ++k) {
        auto x = a[i + k], y = a[i + k + len / 2] * u;
        a[i + k] = x + y;
        a[i + k + len / 2] = x - y;
        u *= w;
      }
    }
  }
}

}  // namespace

RandomJitter random_jitter(const Tables& t, double beta, double fref, double f_lo, double f_hi) {
  if (t.kicks.empty() || t.kick_period <= 0) throw std::runtime_error("noise: the tables hold no kicks");
  RandomJitter r;
  double var = 0;
  // white: each kick stands for its share of the cycle; flicker: coherent over one node's edge,
  // since one set of devices drives it, and independent between edges and nodes
  std::map<std::pair<int, int>, double> coherent;
  for (const auto& k : t.kicks) {
    var += k.h * k.h * 0.5 * k.white * k.width;
    coherent[{k.node, k.edge}] += k.h * std::sqrt(k.flicker) * k.width / t.kick_period;
  }
  r.sigma_cycle = std::sqrt(var);
  r.white = var / t.kick_period;
  for (auto& [key, g] : coherent) r.flicker += g * g;

  r.rms = std::sqrt(log_integral(
      [&](double f) {
        TimingDensity d = timing_density(r, beta, fref, f);
        return (d.white + d.flicker) * d.transfer;
      },
      f_lo, f_hi));
  return r;
}

// S_x(f) one-sided: white diffusion c / (2 pi^2 f^2), flicker (flicker / f) / (2 pi f)^2;
// injection transfer |1 - z^-1|^2 / |1 - (1 - beta) z^-1|^2, z = exp(j 2 pi f / fref)
TimingDensity timing_density(const RandomJitter& ring, double beta, double fref, double f) {
  std::complex<double> z = std::polar(1.0, 2 * M_PI * f / fref);
  std::complex<double> h = (1.0 - 1.0 / z) / (1.0 - (1.0 - beta) / z);
  TimingDensity d;
  d.white = ring.white / (2 * M_PI * M_PI * f * f);
  d.flicker = (ring.flicker / f) / std::pow(2 * M_PI * f, 2);
  d.transfer = std::norm(h);
  return d;
}

double log_integral(const std::function<double(double)>& y, double f_lo, double f_hi) {
  const int points = 4000;
  double sum = 0;
  double prev_f = 0, prev_y = 0;
  for (int i = 0; i <= points; ++i) {
    double f = f_lo * std::pow(f_hi / f_lo, static_cast<double>(i) / points);
    double v = y(f);
    if (i) sum += 0.5 * (v + prev_y) * (f - prev_f);
    prev_f = f;
    prev_y = v;
  }
  return sum;
}

double band_rms(const std::vector<double>& x, double fs, double f_lo, double f_hi) {
  size_t n = 1;
  while (2 * n <= x.size()) n *= 2;
  if (n < 64) throw std::runtime_error("band_rms: fewer than 64 samples");
  size_t first = x.size() - n;
  double mean = 0;
  for (size_t i = 0; i < n; ++i) mean += x[first + i];
  mean /= static_cast<double>(n);
  std::vector<std::complex<double>> a(n);
  for (size_t i = 0; i < n; ++i) a[i] = x[first + i] - mean;
  fft(a);
  double df = fs / static_cast<double>(n);
  double p = 0;
  for (size_t k = 1; k < n / 2; ++k) {
    double f = k * df;
    if (f >= f_lo && f <= f_hi) p += 2 * std::norm(a[k]) / (static_cast<double>(n) * n);
  }
  return std::sqrt(p);
}

}  // namespace posring
