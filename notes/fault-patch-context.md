# Faults: a planted patch stopped applying after a comment edit

**Seen.** Sign-off ended SIGNOFF FAIL with the faults check in error: the patch of dco_rank1_varactor_wide
exited with "1 out of 1 hunk FAILED" on cells/posring_dco.sp, and the whole `.ci/run` exited 2.

**Cause.** The size reasons added beside every device of posring_dco changed three context lines of the
patch's hunk, although the netlist itself did not change. The project's own tests never applied the
patches, so only sign-off saw it.

**Fix.** Both fault patches are made again against the cells and logic as they are, and the project's tests
now dry-run every patch listed in signoff/posring.toml (tests/faults/apply.sh) before sign-off runs.
