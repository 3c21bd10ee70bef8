# Standby bench: KLU overflowed on the fine DAC ring

**Seen.** The standby bench at tt stopped with "Error: 1.07493e+237, 2 out of range for ^" after 49372 time
points, and printed no figure (signoff sim standby at tt on the fine DAC ring).

**Cause.** The deck selected KLU. With the DAC's switched cells on every ring node the KLU solution ran away
at one time point and a model's power of it overflowed; the same deck had run with KLU on the first ring. The
start and stop decks had met the same kind of failure with the stop latch and run without KLU since.

**Fix.** The standby deck runs with the default sparse solver.
