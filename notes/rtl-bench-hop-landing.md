# Logic bench: the hop check read "the early side" as e < 0

**Seen.** Every hop ramp failed "LOCK high and e < 0 in the 8 periods after a hop" in 2 to 8 of
those periods, also where the hop landed on the balance point and settled there. The check could
not pass for any landing that the review allows.

**Cause.** The check was written in a frame with the balance point at e = 0. The review of the
hops asks for a landing with e in (theta, theta + 40 ps) on the slow side, and the architecture
puts the balance point at theta (-62 to -101 ps over the corners), early of which nothing
corrects the edge. So every landing inside the review's window has e < 0, and so does the limit
cycle that follows it. A check of e < theta over the same 8 periods fails as well, because the
walk after the landing hands over on its first early decision and the limit cycle straddles
theta.

**Fix.** The check now reads what the review states: the landing, the first period that starts on
the new band's lines, must have e in (theta, theta + 40 ps). The lines follow the band through the
clk_pre handshake, so the landing is found where the lines change. The rest of what the review
asks after a hop is checked as before (LOCK high in the 8 periods after it, every locked period
within 0.05 T of theta, every period counting N). The record of each period also prints its lines.

**Not met.** In the logic bench run of the probe (signoff sim, tt tables) one landing is inside the
window (ss, N = 24) and one of three in the drift past two bands. The others land at theta - 6 ps
(tt, N = 12 and 24, where the landing word is the top of three words that give the same lines),
and from theta + 47 to theta + 227 ps on the slow side (ss N = 12, ff N = 12 and 24, the drifts),
because the hop table is measured at calibration and the ramp has moved the ratio between the
bands by the hop. HOP_SLOW = 3 was tried: the tt, N = 24 landing came inside the window, but the
tt, N = 12 landing stayed early (theta - 1.5 ps), and the locked periods off the balance point
rose from 8 to 10 at tt, N = 24 and from 5 to 16 at ss, N = 24. HOP_SLOW stays at 2.
