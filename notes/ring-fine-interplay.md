# Ring: two fine lines on one stage do not add (fine step far over 0.4%)

**Seen.** With the fine ranks first placed in pairs of like size (ranks 0 and 1 on stage 1 up to ranks 6
and 7 on stage 4), every band's greedy fine word jumped by 1.3 to 9.5% of f and ran backwards by as much
(scripts/gen_enc_table.py --measured, tt, predicted from 14 measured codes a band). The ring bench with the
ideal table printed fine_step_pct = 8.4. In band 8 at tt, rank 6 alone gave 4.5% of the period, rank 7
alone 6.0% and both together 7.1%, so the pair lost 3.4% of the period against the sum (2 to 8% across
the bands).

**Cause.** The fine lines add NMOS branches in parallel to one AOI's pull-down. A stage's fall time goes as
C/G, so a branch g saves about t_fall·g/(G+g), and a second branch on the same node saves less once the
first is on (a small line's saving falls about as (G/(G+g_big))²). The greedy encoder gives each rank one
weight per band, so every carry that changes a stage's pair state moves f by the interaction. Two large
lines on one stage are the worst case.

**Fix.** cells/posring_dco.sp pairs a large rank with a small one on each stage: ranks 3 and 4 on stage 1,
2 and 5 on stage 2, 1 and 6 on stage 3, 0 and 7 on stage 4. Lines C16..C23 keep their ranks, and
STAGE_RANKS in scripts/gen_enc_table.py follows the wiring. The interaction fell to 0.1 to 1.5% of the
period and the predicted largest greedy step to 0.6 to 2.9%.

**Still open.** A small line whose stage partner is on keeps almost none of its weight (band 9: rank 0
alone 0.41%, with rank 7 on -0.13%). The 256 codes of a band therefore leave holes of 0.4 to 1.2% in the
upper half of its word (0.64% in band 10 and 0.75% in band 9 at tt), whatever the encoder does. With the
measured table (rtl/posring_enc_table.json) the ring bench prints fine_step_pct = 2.21 at tt, 1.95 at
ss_125C_1v71 and 3.22 at ff_n40C_1v89. Near the N = 24 code at tt (band 9, 200 steps a period) the word
steps 0.3 to 0.5% and runs flat between. A third wiring, ranks 0,4 / 1,5 / 2,6 / 3,7, left gaps of 0.60
to 1.03% and greedy steps of 1.0 to 1.9% in bands 6..11 at tt, no better. With eight lines two to a node,
0.4% needs another fine element (lines that act on separate nodes, or more of them), and the fine step row
stays unmet.
