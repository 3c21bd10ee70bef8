# The drawn ring's top bands overlap too little at ss

**Seen.** With tri-state group 3's nfets at 2.8 um, the drawn ring's extraction at ss_125C_1v71 has
bands 13 to 15 (all fine lines low, then all high, five periods each, the ring bench's band-end decks)
at 417.38 to 493.41, 485.49 to 570.29 and 564.29 to 653.99 MHz. The seams 13/14 and 14/15 lie at about
490 and 567 MHz, inside 300 to 600 MHz, and overlap by 11.6% and 7.6% of a band step, against the row's
20%. The seams below band 13 overlap by 37.8% and more.

**Cause.** Bands 13, 14 and 15 each switch on one group-3 tri-state (stages 1, 2 and 3). Doubling their
nfets raised fmax at ss from 612.77 to 654.80 MHz, but it also raised those three band steps from about
11.5% to 16.2 to 16.3%, while the fine DAC spans 16 to 17.5% of f in those bands. The ladder's top was
set for range alone (notes/layout-ring-wiring-load.md), and the schematic run at ss that checked the
wider group 3 still had its estimated wire loads, under which the least overlap read 36.7%.

**Attempts.**

| group 3's nfets | fmax at ss (MHz) | least overlap at ss, seams in 300 to 600 MHz | source |
|---|---|---|---|
| 1.4 um | 612.77 | not measured on the extraction (83.0% on the wire-loaded schematic) | signoff run of posring_dco.toml, ring bench |
| 2.8 um (committed) | 653.99 | 7.6% (bands 14 and 15) | band-end decks on the extraction |
| 2.1 um | 637.24 | 22.7% (bands 14 and 15), 25.7% (13 and 14) | band-end decks on its own extraction |

At 2.1 um the tt and ff seams overlap by 22.5% and 22.8% at the least, and fmax is 846.43 and 1096.96
MHz. The row is met there, but by under 3% of a step.

**Fix, not made yet.** 2.1 um, or a fourth group-3 share that keeps every top step under about 13.5%,
goes in with the encoder table, presets and model tables made again from that extraction, which takes
about two hours of runs. Until then band_overlap stays pending at ss.
