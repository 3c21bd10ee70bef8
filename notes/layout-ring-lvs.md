# Layout of the ring: LVS failures while drawing

**Seen.** Four mismatches came up before the drawing matched cells/posring_dco.sp:

| report | cause | fix |
|---|---|---|
| stage 5's nmos: 4 nets of two source/drain terminals where the schematic has n5a and n5b, EN and INJN with a gate too many | the li that joins the two fingers' middle nodes under the strip stopped 0.05 um short of the columns' li, so the fingers were two stacks of W = 3 um in parallel, which LVS does not merge | the joining li runs 0.5 um into the strip |
| XMPA2_1 to XMPA2_3 at L = 0.3 um in the layout, 0.15 um in the schematic | the pmos A2 took the nmos A2's length | the pmos A2 is 0.15 um long in stages 1 to 3 and 4 um in stage 4, as drawn in the schematic |
| 5 poly contacts open for want of npc | the pads above the AOIs' A2 and B2 strips lie outside the channel's npc; `signoff extract` matched the ring all the same, only the lvs check saw it | each such pad gets its own npc square |
| the schematic holds ideal elements | the cw_* wire loads of the schematic | removed, since extraction now gives the wiring |

Note that an LVS match from `signoff extract` alone is not enough: the lvs check of `signoff run` must pass
too.
