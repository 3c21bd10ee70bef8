# pulsegen: a stop with injection off cut the last CLKOUT cycle

**Seen.** With injection off (RUN falling during band search or after CAL_FAIL), eight stops at eight
phases of the free-running ring at the N = 24 codes (benches/stops/stop_noinj.sp) left a CLKOUT pulse of
0.195 T at tt and 0.242 T at ff_n40C_1v89, against 0.45 T. EN fell 0.44 to 0.77 ns after the REFB edge,
whatever the ring was doing. At ss_125C_1v71 none of the eight phases happened to give a short pulse.

**Cause.** The EN latch is timed by the pulse alone. With injection on, INJN holds stage 5 high while EN
moves, but with injection off nothing does, so EN fell at a fixed delay after REFB. When stage 5 was low
at that moment, EN pulled it high early and the cycle was cut.

**Fix.** A master-slave latch clocked by a ring tap now sits between the EN latch and the output stage, an
OAI21. With injection off, EN falls three gates after the tap rises, so the last cycle is whole and the
ring rests as after any stop. With injection on, the latch's clock stands still and EN follows the EN
latch as before: Wp, the SCLK delay and EN's fall in benches/blocks/pulsegen.sp are unchanged, and EN's
rise comes 25 ps later, still inside the pulse.

The first version clocked the latch from TAP4 (stage 4 fallen, stage 5 high). Its one minimum NOR input
and a 10 um stub on TAP4 slowed the detector's input and moved the threshold by 17 to 28 ps (26.8 to 30.5
ps became 1.4 to 11.8 ps at tt, the detector bench). The latch now takes TAP1: stage 1 falls two stages
after stage 4, while stage 5 is high and stays high for three stages more, which leaves the latch's three
gates a margin of about three stage delays at every N. The threshold is back at 26.8 to 30.5 ps at tt,
and the stop deck gives 0.489 T at tt and 0.460 T at ff (eight phases, no edge after a stop).
