# Detector bench: 60 core-minutes of CI for thirteen runs

**Seen.** The clean-clone CI run spent about 60 core-minutes on the detector bench (three corners and
ten mismatch samples), against 30 in the CI budget.

**Cause.** Each run started up to two ngspice processes while signoff counted it as one core, so beside
the ring and loop runs every process ran slower. Each code also started one process for the flip search
and another for the start search, from the same snapshot.

**Fix.** The bench runs one ngspice process at a time, two a code (the code and calibration run, then
every phase run from its snapshot), and solves with KLU (about 10% faster on the phase runs). At tt the
thresholds are those of the bench before the change (29.54, 30.54 and 26.83 ps at N = 12, 18 and 24);
the ten samples read 13.60 to 42.55 ps. A run takes 1.9 to 3.3 CPU-minutes beside other work (load 6 to
9 on 8 cores), about 2.7 on average, so the thirteen runs of CI take about 35.

**Tried and dropped: the control lines through a resistor.** The 24 static control lines have a tb_drv
each, 96 MOSFETs integrated at 200 steps a ring cycle to hold DC levels. Driven instead through 1 kohm
and 5 fF, as in the loop bench, a run takes 45% less time and gives the same thresholds at tt, but it
moves the mismatch samples: sample 1's INJN pulse is 357.2 ps instead of 318.6 ps and its thresholds
19.23, 19.92 and 19.88 ps instead of 13.60, 21.13 and 17.44, while sample 6 reads the same to 0.01 ps.
The values a seed draws for each device depend on the whole deck, bench devices included, so a change
to the drivers is a new set of samples. It waits for a change that moves the samples anyway.
