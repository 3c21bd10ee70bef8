# Logic bench: the temperature ramps forced no hop

**Seen.** The hop ramps (-40 to 125 to -40 C on data/model_temperature.txt) forced no hop at tt and
ss for N = 12, and one hop up at the other corners only because the calibrated word happened to sit
near its rail.

**Cause.** Over -40 to 125 C the ring's period moves 1.5 to 8.6% at the model's codes, less than a
band's fine range, and band search leaves the word in the upper part of the band above its overlap
with the band below. The ring over temperature was applied as characterised, so the word's
distance from its rail decided whether any hop came.

**Fix.** Each ramp starts at the end where the ring runs fastest (125 C at ss, N = 12, -40 C
elsewhere), so its first leg drives the word up, and the ring's own speed is placed so that N·fref
lies a third of the ramp's span below the top rail of the band that band search picks, in the band
that needs the smallest factor (0.9906 to 1.0284). Every ramp now hops once. The second leg brings
the word back within the new band, so no ramp hops down, and no ramp yet forces the four hops each
way of the review: that needs the hop table over every band that drift can reach.

**Not changed.** The check "LOCK high and e < 0 in the 8 periods after a hop" still fails in every
ramp. The balance point lies at theta, -62 to -101 ps over the corners, and the bench also fails a
locked period more than 0.05 T from it (83 ps at N = 24), so a hop that lands on the slow side and
settles as specified has e < 0 in all 8 periods. The check is kept as it was written and listed.
