# The characteriser's inject run missed the detector's flip at ss

**Seen.** With the SCLK trim at 12 fF and tri-state group 3 at 2.1 um, the model bench at ss_125C_1v71
stopped in model/characterise with "inject run: the decision did not flip over the measured separations".
tt and ff went on, with the flip read at -100.2 ps (bracket 12.2 ps) and -84.8 ps (7.1 ps).

**Cause.** The inject run places its early injections at fixed separations down to -96 ps, then at a
quarter of a period, and reads the flip only from decisions above -150 ps. The 12 fF trim moves the flip
earlier by about 15 ps at ss, where the detector bench reads it at -150.4 ps at N = 24 on the new ring
(signoff sim at ss). Every decision read was then early. The same spacing also left tt's bracket at 12 ps,
because no separation lay between -96 and -104 ps.

**Fix.** The early separations run from -46 to -152 ps in 8 to 12 ps steps and on to -200 ps, and the
flip is read from decisions above -260 ps, so that every corner's flip has targets on both sides within
about 8 ps. The model tables of all three corners were made again with this characteriser.
