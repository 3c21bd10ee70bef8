# Model: one shared driver for the static control lines slowed the ring by 0.16%

**Seen.** Bench agree at ss_125C_1v71 gave phase_step_error_pct = 74.5: held at a fixed code, the
transistor deck's e slid early by 15 to 35 ps a period while the model held it. Between injections the
deck's ring ran at 1679.30 ps, the characterisation's start run at 1682.04 ps at the same code (0.16%;
0.075% at tt).

**Cause.** The characterisation decks drove every high control line from one shared logic output cell
(and every low line from another), as a static level. The lines are not static for the ring: each AOI
and tri-state control gate couples to its stage's switching internal nodes, and the shared node tied the
four stages together through their control gates. The agree deck, like the loop deck, drives each line
through its own 1 kohm and 5 fF.

**Fix.** Every characterisation deck drives each of the 24 lines through its own 1 kohm and 5 fF. The
start run then measures 1679.26 ps at ss.
