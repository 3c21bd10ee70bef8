# Hop from a rail that is itself a large step

**Seen.** In tb_ctrl's drift case (the ring slowed by 8% over 4000 periods, N = 24, locked in band
10) the loop reached fine word 255 in search mode, hopped to band 11 at the table's code 65, and
landed 0.8% fast (e about -170 ps), then hunted for three periods with e outside (-T/2, Wp) before
it settled. LOCK stayed high and no lock count missed.

**Cause.** With band 10's weights (16, 6, 6, 17, 21, 37, 60, 92) the greedy encoder leaves a rest
of 15 at word 254 and takes rank 0 only at 255, so the top word is 16 weight units (about 1% in the
stand-in ring) above the word below it. The hop table matches the neighbour band to the frequency
of the rail word, which the loop never held, so the landing inherits that step. The measured
table has holes of the same kind (the fine_step row), so the transistor ring will show it too.

**Fix, proposed.** Either a table generator that keeps every greedy rest below the smallest
weight, or a hop entry that matches a word a margin below the rail and a hop taken at that word.
Neither is built; tb_ctrl counts the periods outside (-T/2, Wp) in the 64 periods after a hop apart
from its LOCK check and prints them.
