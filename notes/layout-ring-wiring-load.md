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
| met1 verticals and met2 tracks 0.14 um wide between their via pads | 18.8, 22.1, 17.4, 17.4, 16.3 | 613.60 |
| the same, tri-state group 3's nfets 2.8 um wide instead of 1.4 um | 19.0, 22.3, 17.5, 17.4, 16.4 | 657.30 |

The steps after 600.90 MHz were measured by `signoff extract signoff/posring_dco.toml posring_dco` and
`signoff sim signoff/posring_dco.toml ring --corner ss_125C_1v71`.

The drawing alone did not reach 640 MHz at ss, about 7% over the locked 600 MHz. The ring bench's
`--fmax` mode was run at ss, with the corner's header from `signoff sim`, on edited copies of the
600.90 MHz drawing's extracted netlist (device widths scaled with their junction areas and perimeters,
no wiring added):

| change to the extracted netlist | fmax at ss (MHz) |
|---|---|
| none | 600.90 |
| every capacitor on a ring node times 0.85 | 627.08 |
| every capacitor on a ring node times 0.75 | 645.86 |
| coupling between neighbouring ring nodes removed | 629.07 |
| coupling between the other ring-node pairs removed | 608.45 |
| tri-state group 3's nfets twice as wide | 644.67 |
| tri-state group 3's pfets twice as wide | 597.33 |

Only neighbouring nodes swing against each other. Nodes two stages apart are 72 degrees apart in a
five-stage ring, so their coupling costs less than a load to a supply. About a quarter of every node's
wiring would have to go. After the narrow tracks, S2's shapes extracted by Magic one layer at a time,
with nothing else drawn, carry 5.2 fF on poly off the diffusion (gate pads, necks and end caps), 1.8 fF
on li, 4.3 fF on met1 and 4.4 fF on met2, so no single part is large. The fall limits the top band at ss,
so doubling group 3's nfets (XMNT1_k3 and XMNT2_k3 in stages 1 to 3, 1.4 to 2.8 um, with the pfets kept
at 6.0 um) was drawn and measured. Group 3 is on only in bands 13 to 15, where the steps grow.

The schematic with the wider group 3 (wire loads estimated, old encoder table) was run through the whole
ring bench at ss only (`signoff sim signoff/posring.toml ring --corner ss_125C_1v71`, 3248 CPU-seconds
with its five mismatch samples):

| figure | old sizes (sign-off run) | group 3's nfets 2.8 um |
|---|---|---|
| fmin (MHz) | 133.8 | 130.13 |
| fmax (MHz) | 706.8 | 756.32 |
| least band overlap (%) | 83.0 | 36.7 (bands 13 and 14) |
| band step 13 to 14, 14 to 15 (%) | 11.7, 11.5 (data/ring_ss_125C_1v71.csv) | 15.7, 15.8 |
| fine_step (%) | 0.174 | 0.167 |
| fine_step_mismatch (%) | samples run at tt only | 0.104 to 0.171 |

Every row is still met there. Group 3's off drains are twice as large, so the bands below 13 run 2 to 3%
slower. The ring bench was not run at tt or ff. The drawing of the wider group 3 read 867.2 / 657.3 /
1118.3 MHz at tt / ss / ff (9.6% margin at ss; `--fmax` runs of 12.7, 13.6 and 15.3 CPU-seconds).

The wider group 3 is adopted, in the schematic and the drawing alike, and the schematic lost its
estimated wire loads (`cw_*`), which the extraction now gives. `signoff run signoff/posring_dco.toml`
(SIGNOFF PASS) reads range_high 863.85 / 654.80 / 1114.04 MHz at tt / ss / ff on the drawing as
adopted, 9.1% over the row at ss. Every bench of `signoff/posring.toml` simulates that extraction, and the
encoder table, the presets and the ring and model tables were made again from it.

Other changes were tried and not kept: a channel 0.54 um taller (more wiring on every
node), poly bars narrowed to 0.17 um away from their pads (under 0.1 fF less on every node, and notches
that DRC refused), the odd cells of two ranks on one node stacked on one gate (596.45 against 596.71
MHz), non-neighbouring ring nodes one track apart with the small ranks' inverters beside their loads
(600.41 against 600.90 MHz), every pair of ring nodes three tracks apart (600.15 against 600.90 MHz),
every ring node on the channel's middle tracks (597.87 against 600.90 MHz), S1 and S3 in the channel at the
nmos pads' level instead of over the nmos (612.71 against 613.60 MHz), the fine row's static tracks two
tracks off its ring nodes (656.13 against 657.30 MHz), and the small ranks' inverters beside their
cells alone (656.74 against 657.30 MHz).
