# Layout of the ring: DRC errors while drawing

**Seen.** Three kinds of error came up in the kit's KLayout deck and in Magic's full rules:

| rule | where | fix |
|---|---|---|
| m2.5, met2.4/met2.5 (met2 around a via, 0.085 um in one direction) | every via at the end of a met2 track | tracks run 0.16 um past their end vias |
| poly.7, poly.8 (poly beyond the gate) | varactors and the 4 um gates necked straight from the diffusion's edge to their pad | the full gate width runs 0.13 um past the diffusion before the neck |
| m1.5 (met1 around an mcon, 0.06 um in one direction) | the met1 that joins the lower varactor of a stacked pair to its inverter | the met1 runs 0.16 um past the mcon |

The drawing script checks every li, met1, met2 and poly shape against the shapes of other nets before it
writes the GDS, so shorts and same-layer spacing errors between nets stop the script instead of reaching
DRC or LVS (a gate pad placed 0.16 um from a VSS column was caught this way).
