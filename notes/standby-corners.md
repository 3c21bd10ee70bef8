# Standby entry and exit at three corners

The standby bench (benches/standby.sp) runs every analog block as transistors with the logic in d_cosim,
from the N = 24 preset start of the corner. STANDBY, the logic's own pin, is driven through an output cell
at 290 ns and released at 570 ns, and the logic's standby sequence does the rest. The ring runs
injection-locked for four reference periods first, with LOCK still low, because the preset start raises
LOCK only after tens of periods.

The sequence was the same at every corner, within 0.1 ns (times from the tt run):

| event | time |
|---|---|
| RUN falls (third falling edge after STANDBY rises) | 422.2 ns |
| ring stops at the next injection, last CLKOUT edge | 442.3 ns |
| INJ_EN, DET_EN and DIV_RSTN fall | 502.2 ns |
| power window | 530 to 650 ns |
| RUN, INJ_EN and DET_EN rise (div8 released one period before) | 782.2 ns |
| ring restarted by the injection of | 802.3 ns |
| first e read at the injection of | 842.3 ns |

## Results

## On the drawn ring

Source: extracted (the ring's C-only extraction beside the other blocks' schematics with their wire
loads). The tt run is the standby bench in the sign-off run of d13bcab; ss and ff are `make
standby-corners` runs (`signoff sim signoff/posring.toml standby --corner CORNER`) on 00e198d, whose
cells, logic and bench are those of d13bcab.

| figure | limit | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| power_uw | 100 (at tt) | 7.25 | 7.59 | 9.63 |
| min_pulse_t, entry and exit | 0.45 | 0.482 | 0.460 | 0.497 |
| narrowest pulse, entry alone | | 0.483 | 0.460 | 0.497 |
| narrowest pulse, exit alone | | 0.482 | 0.460 | 0.501 |
| standby_toggles | 0 | 0 | 0 | 0 |
| restart_e_ps | | -379.6 | -301.4 | -473.5 |

The sequence kept its times within 0.4 ns of the schematic's at every corner. The restart phase came 117
ps nearer the injection at tt and 93 ps at ss than on the schematic, and 11 ps at ff. Those runs also
carry the logic's slow-side walk and the nap bound, which the schematic's runs did not have, and the
restart itself is set by the ring alone (the EN latch releases stage 5 at the pulse's end), so the
difference is the extracted ring's slower stages. The narrowest pulse at ss, 0.460 T over the entry and
the exit, lies 0.002 T under the ring's own steady duty in the same run (0.462 T from 330 to 400 ns,
read from its standby.txt), 1.0% of T over 0.45 T.

## On the wire-loaded schematic, before the drawing

Source: schematic. Run: `make standby-corners` at each corner in turn, with the tt run by the same
command in its own run folder.

| figure | limit | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| power_uw | 100 (at tt) | 7.26 | 7.57 | 9.63 |
| min_pulse_t, entry and exit | 0.45 | 0.495 | 0.462 | 0.467 |
| narrowest pulse, entry alone | | 0.495 | 0.462 | 0.467 |
| narrowest pulse, exit alone | | 0.496 | 0.466 | 0.467 |
| standby_toggles | 0 | 0 | 0 | 0 |
| restart_e_ps | | -496.9 | -394.8 | -484.6 |
| CPU (user) | | 12.8 min | 13.4 min | 13.0 min |

The CPU times were taken beside other work on the 8-core host. On the extraction each corner took about
25 minutes of wall beside other work (load 12 to 19 on 8 cores).

The restart phase is the ring's free-running edge (stage 4 falling) less the injection instant, at the
first injection that meets the restarted ring. It is negative because the ring restarts at the end of the
pulse, T/2 - Wp - t_nand early, as the plan gives. The model on the logic bench's tables gives -470, -432
and -549 ps for the same restart (notes/relock-restart-slip.md), so on the schematic the transistor ring
restarted 27 ps earlier than the model at tt, 37 ps later at ss and 64 ps later at ff.

At ss and ff the narrowest pulse is the ring's own duty, not a cut by the entry or the exit. In the same
runs the ring already gives 0.462 T at ss and 0.467 T at ff while it runs steadily before RUN falls (330
to 400 ns), so the margin to 0.45 T is 1.2% of T at ss. The entry's and the exit's own pulses are no
narrower than those.
