# Loop: a missing logic library was reported as a ring that did not run

**Seen.** On a fresh checkout run without `make cosim`, the loop bench's ngspice printed "d_cosim failed
to load simulation binary" and ran the whole transient on. The post script then failed with "too few
injections or ring edges: the ring did not run or injection is off", which sent the reader to the ring.

**Cause.** ngspice reports a d_cosim instance whose library can't be opened and carries on with the
instance's outputs held low, so RUN, INJ_EN and DET_EN never rise. Its exit status stays 0, so signoff
runs the post script as usual.

**Fix.** `benches/lib/runlog.py` reads the run's own log (run.log in the run folder), and
`benches/loop_post.py` and `benches/standby_post.py` stop first, before they read any waveform, with
"the logic library PATH did not load" when the log holds that message. The tests in
`tests/bench/test_loop_post.py` plant the message in a run's log.
