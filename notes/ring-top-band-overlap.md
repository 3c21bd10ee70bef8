# The drawn ring's top bands overlapped too little at ss

**Seen.** With tri-state group 3's nfets at 2.8 um, the drawn ring's extraction at ss_125C_1v71 had
bands 13 to 15 (all fine lines low, then all high, five periods each, the ring bench's band-end decks)
at 417.38 to 493.41, 485.49 to 570.29 and 564.29 to 653.99 MHz. The seams 13/14 and 14/15 lie at about
490 and 567 MHz, inside 300 to 600 MHz, and overlapped by 11.6% and 7.6% of a band step, against the row's
20% (7.7% in the ring bench of the sign-off run of d13bcab). The seams below band 13 overlapped by 37.8%
and more.

**Cause.** Bands 13, 14 and 15 each switch on one group-3 tri-state (stages 1, 2 and 3). Doubling their
nfets from 1.4 um raised fmax at ss from 612.77 to 654.80 MHz, but it also raised those three band steps
from about 11.5% to 16.2 to 16.3%, while the fine DAC spans 16 to 17.5% of f in those bands. The ladder's
top was set for range alone (notes/layout-ring-wiring-load.md), and the schematic run at ss that checked
the wider group 3 still had its estimated wire loads, under which the least overlap read 36.7%.

**Fix.** Group 3's nfets are 2.1 um in the schematic and the drawing. Every ring table was made again from
that drawing's extraction (the encoder table, the presets and windows, the tuning tables and the model
tables).

| group 3's nfets | fmax at ss (MHz) | least overlap at ss, seams in 300 to 600 MHz | source |
|---|---|---|---|
| 1.4 um | 612.77 | not measured on the extraction (83.0% on the wire-loaded schematic) | signoff run of posring_dco.toml, ring bench |
| 2.8 um | 653.99 | 7.6% (bands 14 and 15) | band-end decks on the extraction |
| 2.1 um (committed) | 637.34 | 22.6% (bands 14 and 15), 25.6% (13 and 14) | signoff run of posring_dco.toml; band ends of `make ring-tables` |

At 2.1 um the signed-off drawing reads fmax 846.56 / 637.34 / 1097.16 MHz at tt / ss / ff, 6.2% over
600 MHz at ss. The tt seams in 300 to 600 MHz overlap by 51.3% at the least (bands 12 and 13), and the top
seams, above 600 MHz there, by 24.5% and 22.5%. The row is met at ss by under 3% of a step, so a
further change of the top bands needs the band-end decks at ss before the table chain.
