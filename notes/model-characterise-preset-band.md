# Model: the characterisation at the preset code left out the preset's band at ss

**Seen.** The loop bench's settling run at ss stopped at once: posring_model --settle printed "control
word c1f77f lies in no measured band". model/characterise --code 13 344 had measured bands 6, 11 and 14
and reported the lock code's period from the stage tables as nan (loop bench by signoff sim at ss).

**Cause.** The characterisation measures, for N = 12, 18 and 24, the band in which N x fref sits nearest
the middle of its fine range. At ss that is band 14 for N = 24, while the loop bench's presets
(benches/presets.sp) sit in band 13, which also holds 600 MHz. --code set the lock code but not the bands.

**Fix.** With --code, the code's band is measured as well (model/characterise, stage_tables). At ss the
settling run then holds LOCK at word 344 with e settled at -102 to -96 ps. The model and agree benches,
which give no --code, measure the same bands as before.
