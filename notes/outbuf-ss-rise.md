# outbuf: rising edge too slow at ss_125C_1v71 (first cut)

**Seen.** The first cut of `posring_outbuf` (stages N/P 0.42/0.84, 1/2, 3/6, 10/20 um, all L = 0.15, a 2:1
PMOS ratio throughout) gave these OUT edges into 200 fF at 600 MHz. The drive came from a tap-inverter replica of
NMOS 1 um / PMOS 2 um, the size first planned. posring_dco's tap is 0.42/0.84 um, and the deck now uses
that; on the final design the change moved the figures by under 1 ps.

| corner | rise 10-90 | fall 10-90 | power |
|---|---|---|---|
| ss_125C_1v71 | 154 ps | 122 ps | 0.53 mW |
| tt_025C_1v80 | 130 ps | 90 ps | 0.58 mW |
| ff_n40C_1v89 | 109 ps | 71 ps | 0.63 mW |

The rising edge missed the 150 ps limit at ss.

**Cause.** A 2:1 PMOS:NMOS width ratio does not equalise the edges in this kit: the PMOS has well under
half the NMOS's drive per um, and at ss, 125 °C it loses more. The output stage's 20 um PMOS was too weak
for 200 fF plus its own drain. Stage 3 also gave a slow edge into the output stage's gate.

**Fix.** Output stage NMOS 12 um and PMOS 32 um (2.7:1). Stage 3 is 4/9 um and stage 2 1.2/2.6 um, which
keeps the taper near 3.4 a stage. Measured with `benches/blocks/outbuf.sp`:

| corner | rise 10-90 | fall 10-90 | power |
|---|---|---|---|
| ss_125C_1v71 | 108 ps | 104 ps | 0.59 mW |
| tt_025C_1v80 | 90 ps | 77 ps | 0.65 mW |
| ff_n40C_1v89 | 75 ps | 59 ps | 0.70 mW |

Power at tt rose by 0.07 mW and stays under half of the 1.5 mW budget. The 108 ps at ss leaves about 40 ps
for what layout adds: the drawn output wire, and shared diffusion that the schematic's one-finger junction
areas do not yet count.
