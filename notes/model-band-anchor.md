# Model: one scale at the N = 24 code left the N = 18 code one fine word off

**Seen.** With the stage runs at 100 time steps a cycle, and every delay scaled by one factor so that
the tables met the start run's period at the N = 24 lock code (band 11), the model at tt met direct runs
of the words about the N = 12 and N = 24 codes (200 steps, six cycles) within 0.011%. In band 8 it read
0.045% slow, about one fine step, and placed the N = 18 code at word 348, which the transistors run 0.025%
fast of 18 x fref (word 347 is the one just slow).

**Cause.** Coarse time steps read a ring's period long. At 100 steps a cycle the bias is 0.05 to 0.1% at
tt, and it differs from band to band by a few hundredths of a percent, and from word to word within a
band by about 0.02%. A factor taken at one code of one band carries that band's bias to the others.

**Fix.** Each band gets an anchor: after its fit, the word whose summed period lies nearest N x fref for
the N the band was chosen for is run again for six cycles, at 200 steps a cycle of the fastest band (one
deck for all bands, 22 s at tt), and every delay of the band is scaled to meet it. The steps between words
are not touched: they met 150-step runs within 0.005 to 0.008% rms, and a scale changes them by under
0.0001%. The stage runs stay at 100 steps a cycle: at 80 the anchor still takes out the sum's bias (0.09
to 0.11%), and bands 5 and 11 keep their steps within 0.005% rms, but band 8's grow to 0.016% rms and
0.057% at worst. Note that the reference runs themselves move by up to 0.06% between 150 and 300 steps a
cycle.
