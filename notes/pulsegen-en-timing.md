# pulsegen: EN moved only 45 ps after INJN fell

**Seen.** In the stand-alone check EN rose 45 ps after INJN fell (tt), 30 ps at ff: EN must change only
while INJN already holds stage 5 high, or stage 5 starts to fall with S4 and INJN still high (a runt on
the way into or out of standby, review R8).

**Cause.** The EN latch was clocked by p, one gate before INJN's three-gate driver (NAND, inverter,
INJN driver), so EN's latch-and-driver path and INJN's fall ran side by side.

**Fix.** The latch's clock is p delayed by two minimum inverters (pd1, pd2). With the present cell EN rises
140 ps and falls 230 ps after INJN falls, and settles 120 ps before INJN rises again
(benches/blocks/pulsegen.sp, tt). Stage 5 stays above half the supply through standby entry (its least
value is 1.77 V).
