# Logic: the nap bound was not in the logic

**Seen.** The relock from a nap is planned to restart slow of the retained word by the nap bound
plus one LSB, so that the ring comes back on the slow side whichever way it drifted. The logic had
no such register, and a warm restart ran on the retained word itself. A nap that left the ring
0.15% fast was held by the trailing edge of the injection pulse and never captured (tb_ctrl), and
in the model every relock 0.2% fast failed to lock within 600 periods.

**Cause.** Not built. The register map stopped at HOP.

**Fix.** NAP (0x20) holds BOUND, the nap's largest drift in fine LSB, reset to 5 (0.2% is 4 LSB
at the tt and ss codes of the 600 MHz band and 5.1 at ff). At the first clock after a nap that
restarts warm, posring_seq raises nap_exit and posring_track sets the accumulator BOUND + 1 LSB
slow of the retained word with the fraction at one half, before the ring starts. BOUND counts
words of the encoder table, because the rank weights of the band in force are not measured in the
logic yet. tb_ctrl checks the register's reset value, its field, the word at the exit for bounds
of 1 and 5, and a nap that leaves the stand-in ring 0.15% fast, which now returns to warm LOCK 17
periods after STANDBY falls with BOUND 5 and is still never captured with BOUND 0. On the stand-in
a nap with no drift takes 17 periods to warm LOCK with BOUND 1 and 21 with the reset bound.

In the logic bench (signoff sim, the relock cases at N = 12, 18 and 24 on each corner's tables)
the relock from a nap that left the ring 0.2% fast now locks in 23 to 31 periods, where before
it did not lock within 600. The relock from 0.2% slow takes 24 to 29 periods, against 20 to 29
before, because the ring now restarts the bias slower still. Every relock case still fails the
20-period budget, and most still hold some locked periods more than 0.05 T from theta: the
restart timed from N is not built, so the first edges after the exit still come T/2 - Wp - t_nand
early of the injection, and the relock search that follows the capture is unchanged.
