# Ring: a tt encoder table runs backwards at the ss carries

**Seen.** With the table measured at tt and chosen for the tt steps alone, the ring bench read the
largest fine step as 0.183% at tt, 0.136% at ss_125C_1v71 and 0.342% at ff_n40C_1v89, all under the
0.4% row, but the word ran backwards at ss on every carry of rank 6 and up (-0.05 to -0.115%, worst in
band 11 at fine 50 to 51) and at ff by up to -0.064% (band 7, fine 288 to 289, a rank-3 carry).

**Cause.** Ranks 0 to 5 (the S4 and S5 elements, the AOI branch and the two rank-5 cells on S2 and
S3) gain about 4.5% against the four-node ranks 6 to 8 at ss and lose about 8% at ff. The table's model
with those shifts applied to its tt measurements reproduces the bench (ff band 7: 0.337% predicted,
0.342% measured). A carry of rank 6 and up swaps about 2% of the period between the two groups, so the
shift is 0.1% there, two LSB, and the AOI branch of rank 3 loses more than the varactors at ff.

**Fix.** scripts/gen_enc_table.py chooses the weights for the measured band and for two views of it
with ranks 0 to 5 moved by +4.5% and -8% (VIEWS), a step against the word counting fifty times in the
measured band and four times in the views. A carry of rank 6 and up then keeps some margin at tt. The
shifts cannot all be covered by one table: a margin that holds the ss carries monotonic grows the ff
carries over 0.4%, so the views trade the two. With that table the bench reads 0.197% at tt (least -0.027%), 0.110% at ss with its
least step -0.110% (bands 8 to 10 came back from -0.089..-0.082% to -0.072..-0.013%) and 0.341% at ff
(least -0.063%). A start-up measurement of ranks 4 to 8 is the remaining fix.
