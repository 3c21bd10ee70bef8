# Model: most fine-word steps leave the control lines as they were

**Seen.** In the model at tt the tracking loop stepped the fine word from 113 to 124 with e fixed at
+150.8 ps: every one of these words drives the same eight AOI lines. Over bands 2, 6 and 9, 77 to 85% of
the steps from a word w to w+1 give the same line pattern (the longest run is 14 to 18 words), with the
committed encoder table (`rtl/posring_enc_table.json`).

**Cause.** The greedy conversion against sub-binary measured weights reaches only 38 to 59 patterns of a
band's 256 words. The sigma-delta dither selects between the encodings of w and w+1, which are then the
same pattern most of the time, and the early-run search spends many decisions crossing a dead run before
the ring moves, then overshoots.

**Fix.** Not made here (the logic and the encoder are not the model's files). The dither needs two
adjacent patterns, for example the encodings of w and of the next word whose pattern differs, and the
model loop then sizes its step.
