# Layout of the ring: the first drawing ran too slow at ss

**Seen.** The first drawing of posring_dco (layout/posring_dco.py, DRC and LVS clean) read a highest
frequency of 447.94 MHz at ss_125C_1v71 on its extracted netlist, against the row range_high of 600 MHz and
706.8 MHz for the schematic with its estimated wire loads. Each ring node carried 29 to 49 fF of extracted
wiring, against the 3 to 4 fF that the schematic had estimated.

**Cause.** Every pin reached a met2 track in a channel of twelve tracks between the nmos and the pmos, so
the ring nodes' verticals were long and every stage's input and output verticals crossed the other nodes'
tracks. On an intermediate drawing that read 596.45 MHz at ss, the extracted netlist was run again with
parts of its capacitance removed (ring bench, `--fmax`, ss):

| capacitance removed | fmax at ss (MHz) |
|---|---|
| none | 596.45 |
| all wiring | 836.90 |
| every capacitor on a ring node | 833.21 |
| every capacitor not on a ring node | 598.35 |
| ring node to ring node | 641.84 |
| ring node to VSS and VDDA | 669.85 |
| ring node to the other nets | 665.75 |

The ring nodes' own wiring sets the speed. Coupling between ring nodes costs about twice as much per fF as a
load to a supply, because neighbouring nodes swing against each other.

**Fix.** The drawing was changed step by step, each step measured by `signoff run
signoff/posring_dco.toml` (extracted, C only):

| drawing | wiring on S1, S2, S3, S4, S5 (fF) | range_high at ss (MHz) |
|---|---|---|
| twelve tracks in the channel, stages in the order 1 5 2 4 3 | 46.1, 49.4, 43.5, 43.5, 28.7 | 447.94 |
| tracks over the strips as well, two pad levels a side, the AOI's A2 and B2 stacked over its pmos | 34.6, 36.4, 30.7, 29.4, 20.0 | 527.13 |
| the same, open diffusion between series gates of single stacks, long gates necked to their pads | 28.4, 32.3, 26.5, 24.8, 19.5 | 549.97 |
| varactor cells in mirrored pairs under their stage, stages in the order 1 2 5 3 4 | 25.1, 31.3, 24.6, 23.4, 20.5 | 560.49 |
| static tracks kept off the tracks beside a ring node | 22.0, 25.4, 21.4, 19.3, 20.5 | 583.98 |
| the varactors of two cells stacked on one gate, the fine row's nodes next to the varactors' pads | 20.7, 23.2, 20.1, 17.7, 18.4 | 596.71 |
| ring nodes over the nmos or the pmos, neighbouring nodes on opposite sides, pad tracks just past the pads | 20.1, 24.1, 18.5, 18.7, 17.7 | 600.90 |

The last drawing is the one signed off. It reads 806.10 / 600.90 / 1052.40 MHz at tt / ss / ff, so the
margin at ss is 0.15%. The `--fmax` run took 13.0, 13.1 and 12.5 CPU-seconds at tt, ss and ff
(`signoff sim signoff/posring_dco.toml ring`, `/usr/bin/time`). Other changes were tried and not
kept: a channel 0.54 um taller (more wiring on every node), poly bars narrowed to 0.17 um away from their
pads (under 0.1 fF less on every node, and notches that DRC refused), the odd cells of two ranks on one node
stacked on one gate (596.45 against 596.71 MHz), and non-neighbouring ring nodes one track apart with the
small ranks' inverters beside their loads (600.41 against 600.90 MHz).
