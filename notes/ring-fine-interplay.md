# Ring: two fine lines on one stage do not add (fine step far over 0.4%)

**Seen.** With the fine ranks on the stages as docs/ports.md first had them (ranks 0,1 on stage 1 ...
ranks 6,7 on stage 4), every band's greedy fine word jumped by 1.3 to 9.5% of f and ran backwards by as
much (scripts/gen_enc_table.py --measured, tt, predicted from 14 measured codes a band; the ring bench with
the ideal table printed fine_step_pct = 8.4). Measured in band 8 (tt, % of the period): rank 6 alone 4.5,
rank 7 alone 6.0, both 7.1: the pair loses 3.4% of the period against the sum, and 2 to 8% across the bands.

**Cause.** The fine lines add NMOS branches to one AOI's pull-down, in parallel. A stage's fall time goes as
C/G, so a branch g saves about t_fall * g/(G+g), and a second branch on the same node saves less once the
first is on: the saving of a small line falls about as (G/(G+g_big))^2. The greedy encoder gives each rank
one weight per band, so every carry that changes a stage's pair state moves f by the interaction.
Two equal-sized lines on the slowest-weighted stage (ranks 6 and 7 together) is the worst case.

**Fix, and what is left.** cells/posring_dco.sp now pairs a large rank with a small one on each stage:
stage 1 ranks 3 and 4, stage 2 ranks 2 and 5, stage 3 ranks 1 and 6, stage 4 ranks 0 and 7 (lines C16..C23
keep their ranks; only the cell's wiring moved, and scripts/gen_enc_table.py STAGE_RANKS follows it).
The interaction fell to 0.1 to 1.5% of the period and the predicted largest greedy step to 0.6 to 2.9%.
It is not enough: a small line whose stage partner is on keeps almost none of its weight (band 9: rank 0
alone 0.41%, with rank 7 on -0.13%), so in the upper part of each band's word the set of all 256 codes
itself has holes of 0.4 to 1.2% (0.64% in band 10, 0.75% in band 9 at tt), whatever the encoder does.
The ring bench with the measured table (rtl/posring_enc_table.json, tt) prints fine_step_pct = 2.21 at
tt, 1.95 at ss_125C_1v71 and 3.22 at ff_n40C_1v89; around the N = 24 code at tt (band 9, 200 steps a
period) the word steps 0.3 to 0.5% and runs flat between.

**Attempts recorded.** (1) ranks 0,1 / 2,3 / 4,5 / 6,7 on stages 1..4: greedy steps 1.3 to 9.5%
(predicted, every band, tt). (2) ranks 3,4 / 2,5 / 1,6 / 0,7 (the cell now): 0.6 to 2.9% predicted, 2.21%
measured at tt; the 256 codes' largest gap 0.64 to 1.2% in bands 6..11. (3) ranks 0,4 / 1,5 / 2,6 / 3,7,
the same branches moved: the 256 codes' largest gap 0.60 to 1.03% and greedy steps 1.0 to 1.9% in bands
6..11 at tt, no better. With eight lines two to a node, 0.4% needs another fine element (lines that
act on separate nodes, or more of them); the fine step row stays unmet, and docs/ports.md's
rank-to-stage sentence needs the lead's change to the map the cell now has.
