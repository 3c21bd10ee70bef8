# detector: the StrongARM stalled and LATE settled after the run had ended

**Seen.** Near the flip the detector bench failed with "LATE unsettled at the run's end" (0.5 to 0.9 V),
at tt and more often at ss_125C_1v71. Waveforms: both StrongARM outputs sat near 1.0 V for 200 ps,
one side resolved only as SCLK fell, and the NOR SR latch and LATE's buffer took 150 to 300 ps more.

**Cause.** The latch compared TAP4 itself (rising over 150 to 220 ps) with its complement: for about
100 ps both inputs were high, both sides of the latch discharged together and the cross-coupled pair had
no difference left to regenerate; the input pair also kept steering current after SCLK rose, so the
decision was an integral over a long window. At ss the small output inverters and SR latch added to it.

**Fix.** D drives only the input gate; the latch compares dp = not a with dn = not dp, two sharp edges
that cross once. Input pair and tail were widened (2 um and 4 um), the cross-coupled devices made 2 um,
the latch's output inverters given a threshold near 0.75 V so that the early common-mode dip cannot set
the SR latch, and the SR latch and LATE's buffer sized to settle within ~150 ps at ss. The bench reads
LATE 0.8 ns after the pulse (and SCLK) has ended, when a decision that is still open has been dropped by
the precharge and LATE holds its previous value. In benches/blocks/bbpd.sp the slowest decision of the
4 ps sweep (the one at the flip) resolves in about 400 ps at tt.
