# Logic: LOCK returned by the warm rule after a count miss

**Seen.** After a preset start at codes that ran 26 cycles a period at N = 24, a count miss cleared
LOCK for one cycle and the next decision raised it again. Preset mode never restarts, so LOCK stayed
high with the ring miscounting. In tb_ctrl (band 11, fine 110, 26.1 cycles a period) LOCK fell
2047 periods after the start and was high in 2986 of the next 3000 periods after a nap.

**Cause.** posring_lockdet cleared LOCK on a count miss but kept its warm flag, so the warm rule
(both signs within eight) raised LOCK at the next decision. An unlocked ring slips against the
reference and gives both signs. posring_seq also kept the codes marked as locked at this N, and a
nap in preset mode went back through IDLE, reloaded the override codes and granted the warm rule
again.

**Fix.** A count miss clears the warm flag with LOCK, so LOCK returns only by the cold rule, and it
clears the mark that the codes were locked at this N. In preset mode a miss drops LOCK and tracking
goes on from the codes in force. A restart is not made, because it would reload the same override
codes and band search would discard the codes that the override exists to impose. The ring then
runs with LOCK low, and COUNT and STATE (4) show the miss. A nap or a lost reference in preset mode
restarts from the retained codes, with the warm rule only if LOCK has been high since the last miss.
The tb_ctrl stand-in now lets an unlocked ring slip by e a period, so its decisions take both signs
as the real ring's do. LOCK then falls at the first used count and stays low for the 6000 periods
watched and the 3000 after a nap.
