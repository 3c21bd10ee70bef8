# Logic: warm LOCK rose while the walk still overshot

**Seen.** In the logic bench case of the refused writes of N (tt, preset start at N = 24) LOCK rose
at 1.32 us by the warm rule, in the period where the walk stepped back from word 299 to 295, and
the next period was held at e = -202 ps with LOCK high. The case failed one held period and two
periods more than 0.05 T from the balance point.

**Cause.** The warm rule took LOCK at the first decision after capture that completed both signs
within 8. The walk's own late decisions, and the first early one that ends it, filled that window,
so LOCK came at the step back, while e still swung through the walk's overshoot.

**Fix.** posring_track reports the walk (walking), and posring_lockdet looks for both signs only
among the decisions after the walk has handed over. Warm LOCK then rises with e back inside the
window, and the case passes. tb_lockdet checks that no decision taken during the walk counts.
