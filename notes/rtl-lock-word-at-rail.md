# Logic: a lock word inside the margin of its rail never took LOCK

**Seen.** In the logic bench the cold start at tt, N = 24, ring 1% fast, calibrated band 10 and
settled at fine word 456, with the band's rail at 458. Every lock count read 3072, and LOCK stayed
low to the end of the 3.2 ms run, with the early-run search that the walk later replaced.

**Cause.** Band search takes the first band whose top word reaches 8N, so the target can sit
anywhere up to that band's top rail. Cold LOCK needs the word at least MARGIN (4) from both rails,
and the hop to the band above was taken only at the rail itself, which the loop never reached.

**Fix.** posring_seq hops when the word comes within MARGIN of a rail, so a tracking word with a
hop entry always lies inside the lock window. Because the hop table matches the rail word, not the
word in force, the landing code is UP_CODE less MARGIN and 2 (DOWN_CODE plus MARGIN less 2 going
down), which lands about 2 LSB slow, and the walk goes on from there. After the walk went in, the
same cold start locked at band 10 word 453 without a hop, so no case shows this defect alone any
more; the hop ramps take the hop before the rail at every corner (hop ramp at tt, N = 24: band 10
word 454 to band 11 word 266, e -81 ps at the landing).
