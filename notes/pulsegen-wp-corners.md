# pulsegen: the pulse width across corners, and a wrong reason for the RC

**Seen.** The first delay (a 3 um xhigh_po and a 20 fF MIM cap) gave Wp = 972 ps at tt; an RC estimate had
put it near 400 ps. After sizing (1 um and 8.8 fF) Wp was 352 ps at tt, 433 at ss_125C_1v71 and 276 at
ff_n40C_1v89: inside 250..500, but the cell's comment credited xhigh_po's temperature coefficient
(-0.25 %/K in the model card) with holding the RC still across the corners.

**Cause.** The gates around the RC (the long-L inverter that reads the ramp, the NAND and the driver)
are half of Wp, and the estimate left them out. And in ngspice the kit's xhigh_po has no temperature
coefficient: its body resistor's value is voltage-dependent, so the model's tc1/tc2 do not apply
(measured: 21.90 kohm at 25 C, 21.87 kohm at 125 C; a plain resistor with the same tc1 moves to 0.75x).
The RC moves with the res/cap corner only: +28 % at ss, -24 % at ff.

**Fix.** Sizes by simulation, not by the estimate; the comment now says what the model does. Wp still
spreads less than an inverter chain: 355 ps at tt, 430 at ss_125C_1v71, 281 at ff_n40C_1v89 in the
detector bench (INJN into the ring's NAND3), 31 ps of margin at ff and 70 at ss. The kit's .lib ss and ff
sections keep resistance and capacitance nominal, so benches/blocks/pulsegen.sp run with .lib ss / ff
gives 375 / 321 ps: not signoff's corners, which also take the res/cap corner.
