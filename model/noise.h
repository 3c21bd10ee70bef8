#pragma once

#include <functional>
#include <vector>

#include "tables.h"

namespace posring {

struct RandomJitter {
  double sigma_cycle = 0;  // white part of one ring cycle's timing error
  double white = 0;        // its diffusion: variance a second of free running
  double flicker = 0;      // S(dx/dt) = flicker / f
  double rms = 0;          // integrated over the band with the injection transfer
};

// Timing error of the free ring from the kicks' sensitivities and the noise at their bias points,
// high-passed by injection: each reference edge removes the share beta of the ring's phase error.
RandomJitter random_jitter(const Tables& tables, double beta, double fref, double f_lo, double f_hi);

// One-sided densities of the ring's timing error at offset f (s^2/Hz), free running, and the share
// of them that injection passes: the error at offset f is (white + flicker) * transfer.
struct TimingDensity {
  double white = 0;
  double flicker = 0;
  double transfer = 0;
};
TimingDensity timing_density(const RandomJitter& ring, double beta, double fref, double f);

// integral of y over [f_lo, f_hi], by trapezoids on 4001 log-spaced points
double log_integral(const std::function<double(double)>& y, double f_lo, double f_hi);

// rms of x (sampled at fs) within [f_lo, f_hi], from one FFT over the largest power of two of samples
double band_rms(const std::vector<double>& x, double fs, double f_lo, double f_hi);

}  // namespace posring
