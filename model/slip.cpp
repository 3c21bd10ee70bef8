#include <cstdio>
#include <cstdlib>
#include <stdexcept>
#include <string>

#include "encoder.h"
#include "loop.h"
#include "tables.h"

using namespace posring;

namespace {

constexpr uint8_t kNap = 0x20;
constexpr uint32_t kNapTrimBusy = 1u << 24;
constexpr double kWatch = 400e-6;

[[noreturn]] void usage(const char* why) {
  std::fprintf(stderr,
               "posring_slip: %s\n"
               "usage: posring_slip --tables FILE [--encoder FILE] --code BAND FINE [--n N]\n"
               "  the loop from the preset code on the tables, the logic's trim asked for as the model asks\n"
               "  for it at every preset start; prints the slip and the trial naps once the trim has ended\n",
               why);
  std::exit(2);
}

int number(const char* s, const char* what) {
  char* end = nullptr;
  long v = std::strtol(s, &end, 10);
  if (!end || *end) usage((std::string("garbled ") + what + ": " + s).c_str());
  return static_cast<int>(v);
}

uint32_t read_nap(Loop& loop, double tref) {
  int id = loop.apb_read(kNap);
  for (int i = 0; i < 64 && !loop.transfer(id).done; ++i) loop.run_until(loop.now() + 0.25 * tref);
  if (!loop.transfer(id).done) throw std::runtime_error("the read of NAP did not complete in 16 reference periods");
  return loop.transfer(id).rdata;
}

}  // namespace

int main(int argc, char** argv) {
  std::string tables, encoder = "rtl/posring_enc_table.json";
  int band = -1, fine = -1, n = 24;
  for (int i = 1; i < argc; ++i) {
    std::string a = argv[i];
    if (a == "--code" && i + 2 < argc) {
      band = number(argv[++i], "band");
      fine = number(argv[++i], "fine word");
      continue;
    }
    if (i + 1 >= argc) usage(("missing value of " + a).c_str());
    if (a == "--tables") tables = argv[++i];
    else if (a == "--encoder") encoder = argv[++i];
    else if (a == "--n") n = number(argv[++i], "N");
    else usage(("unknown argument " + a).c_str());
  }
  if (tables.empty() || band < 0) usage("--tables and --code are needed");
  try {
    Tables t = Tables::load(tables);
    Encoder enc = Encoder::load(encoder);
    if (!t.has_path) throw std::runtime_error("the tables hold no timing path");
    LoopConfig c;
    c.n = n;
    c.logic.n = n;
    c.logic.preset_band = band;
    c.logic.preset_fine = fine;
    c.scale = t.period / free_period(t, enc.ctrl(t.code_band, t.code_fine));
    c.ref_period = 1.0 / t.fref;
    const double tref = c.ref_period;
    Loop loop(t, c);

    // the trim asks for LOCK first, so the first reads find it pending
    loop.run_until(20 * tref);
    uint32_t nap = read_nap(loop, tref);
    while ((nap & kNapTrimBusy) && loop.now() < kWatch) {
      loop.run_until(loop.now() + 8 * tref);
      nap = read_nap(loop, tref);
    }
    if (nap & kNapTrimBusy) throw std::runtime_error("the trim had not ended 400 us after the start");
    std::printf("# posring_slip: N = %d from band %d fine %d, the trim ended by %.2f us\n", n, band, fine,
                loop.now() * 1e6);
    std::printf("slip = %u\ntrials = %u\n", (nap >> 8) & 0x7f, (nap >> 16) & 0xf);
  } catch (const std::exception& e) {
    std::fprintf(stderr, "posring_slip: %s\n", e.what());
    return 1;
  }
  return 0;
}
