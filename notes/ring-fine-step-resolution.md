# Ring: a 0.045% fine step is below the ring bench's resolution

**Seen.** The ring bench reads a code again in the same run to within 0.14% of f at 50 steps a period and two
periods a code, three times the LSB that the fine DAC is built for.

**Cause.** Each crossing is interpolated between time points a 50th of a period apart, and over two periods
that error is not averaged out.

**Fix.** Fine weights and steps are measured at 100 time steps a period over six periods a code (weights) or
four (steps), with the base code read at the start and at the end of each band's run. The two base readings
agree to 0.005% of the period or better in every band, and 0.007% at worst. The range and overlap figures
stay at 50 steps. The ring bench reads its steps (the carries of rank 5 and up and a 24-word window at
600 MHz) at 100 steps a period and four periods a code, and scripts/gen_enc_table.py its weights at 100
steps and six periods.
