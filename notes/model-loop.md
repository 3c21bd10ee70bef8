# Model: the event-driven loop around the Verilated logic

The model (`model/`, C++17, built by `make -f model/model.mk model` into `build/model/posring_model`)
simulates the closed loop as a queue of events: stage edges of the ring, reference edges, the injection
pulse's two edges, the detector's sample, the prescaler's edges and the logic's clock edges. The logic is
`rtl/posring_ctrl.sv` compiled by Verilator; every access to its ports sits in `model/logic_port.cpp`, which
also writes the set-up registers over APB on clk_ref (N, shift k, the preset override, RUN with the
sigma-delta on).

## Ring

Each stage edge is scheduled when its input moves. Its delay and output slew come from the stage's table:

    q = Q[s][state] + a[s] (input slew - ref) + bA[s] VA' + bB[s] VB' + bN[s] (on' - 2)

where the state of an AOI stage is its tri-state count and its two AOI lines, and the primes name the next
stage's lines (the AOI signal devices show their whole gate charge only with their control device on). The
period is the sum of the ten edge delays (Jong and Lee, "A portable digitally controlled oscillator",
section II). An input edge that arrives while the output edge it caused is still pending cancels it.

Stage 5 is the NAND3 of S4, INJN and EN. When S4 falls ahead of a coming injection, or INJN falls while S4
is still high, S5 rises at INJN + out(e), read from the measured injection table over e = t(S4 falls) -
t(INJN falls). Below the table's first point S4 alone moves the stage, above its last point INJN alone. The
table is measured at one S4 slew; where S4 controls the output (slope of out(e) near 1) a different slew
moves the output as it moves the free stage-5 delay. INJN rising while S4 is high makes a runt, and EN
follows RUN through the pulse generator's latch in the middle of a pulse. A ring started from rest makes
its first S5 fall at the measured start time after the reference edge.

The detector decides LATE when no S4 fall lies between half an output period before the injection and
theta after it. Within the metastable window about theta, where the StrongARM's regeneration time
(t0 - tau ln|e - theta|) runs past the logic's capture on the falling clk_ref edge, the decision is a
seeded coin; at tt the window is 10^-167 s wide. The detector's input noise is in the tables, and the
figures below come from runs without it.

Every stage delay is scaled by one factor, the measured period at the characterised lock code over the
tables' sum there, so that the ring runs at the transistors' period where the loop sits.

## Tables (`model/characterise`)

| run | deck | gives |
|---|---|---|
| stages | posring_dco free-running, 16 patterns of each band that holds N = 12, 18, 24 (an orthogonal array over the four stages' AOI lines) | every stage edge's delay and slews, fitted by least squares |
| start | refbuf, pulsegen, dco, bbpd at the N = 24 lock code, ring started by the EN latch | REF to INJN latency, Wp, the ring's start, the period, one settled cycle |
| inject | the same deck, reference edges placed to meet stage 4 over -0.4 T to +0.3 T | stage 5's table, the detector's flip point theta and its regeneration time |
| kicks | posring_dco at the lock code, 30 charge kicks of 1 fC around each node's edges | the impulse sensitivity h in s/C |
| noise | `.noise` at each kick's bias point, all five ring nodes held at their voltages | the noise current into the kicked node, white and flicker |
| detnoise | the bbpd's input gate at its switching point | the detector's input noise as a time on TAP4 |

The bands to measure are chosen from the recorded tuning table `data/ring_CORNER.csv`; every figure comes
from the runs. The taps are loaded as `cells/posring_top.sp` loads them (the running div8 on TAP2, outbuf
into 200 fF on TAP5, the bbpd on TAP4, a 2 fF wire on each), so the tables hold for the deck that bench
agree runs. Each control line has its own 1 kohm and 5 fF, as the logic's output cells drive them
(notes/model-agree-line-drivers.md). Every run is trap at 200 time steps a ring cycle, one thread, one run after
another.

## Figures

| figure | how |
|---|---|
| `jitter_det_ps` | deterministic part: the model's CLKOUT time-interval error over 54.6 us locked at N = 24, within 10 kHz to 12.5 MHz |
| `jitter_random_estimate_ps` | an estimate: white and flicker timing noise of the free ring from h and the noise currents, high-passed by injection (each reference edge removes the share beta = 1 - d out/d e at theta of the ring's phase error) and integrated over 10 kHz to 12.5 MHz |
| `jitter_ps` | the rms sum of the two |
| `track_bw_mhz` | the ring's delays modulated by one fine step's share of the period; the frequency where the fine word's answer, converted to period, falls to 1/sqrt(2) of the drift |
| `relock_cycles` | worst over N = 12, 18, 24 with the ring moved +-0.2% during a 40-cycle nap: reference cycles from the request to leave standby until LOCK is up and e stays within the envelope it keeps to the end of the run |
| `model_s_per_us` | wall seconds a simulated microsecond of the locked run |
| `phase_step_error_pct` | bench agree: the largest difference between the transistors' and the model's e, each from its value before the step, over the periods after steps of -50, +50, -150, +150 ps, as a share of the step |

A figure that its run cannot give is not printed, with a comment line saying why, so its row fails:
jitter_det_ps, jitter_ps and track_bw_mhz when the N = 24 run does not lock, track_bw_mhz when the gain
does not cross 1/sqrt(2) between 10 kHz and 5 MHz, and relock_cycles when a case is not locked before its
nap. A case locked before its nap that has not relocked after 400 cycles counts as 400. The
reference-path noise (refbuf and pulsegen) is not in the random estimate yet.

## Tests

`python3 model/tests/run.py` checks the edge pairing and slews on a synthetic ring of known delays, the
fit on samples of known coefficients, the flip point and its sign, the orthogonal array, the model's free
period against the sum of its stage delays, the in-band rms on known sines, the random estimate against
its integral for two injection shares, and that garbled or missing inputs fail.
