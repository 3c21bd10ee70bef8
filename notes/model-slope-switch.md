# Model: the slope run's nfet switch barely loaded S5's rise

**Seen.** `make model-tables` on the varactor-DAC ring stopped at tt in the characterisation of every
band: "band 2: the load on S5 moved stage 1's input slew by 0.43 ps only". Read back from the slope runs'
waveforms (schematic, tt), the 6 fF load switched onto S5 moved S5's rise by 0.43 ps in band 2, 1.32 ps in
band 0 and 9.28 ps in band 1, and its fall by 12 to 14 ps in all three. At ss the rise moved by 1.14 to
9.16 ps over bands 0 to 6. The other nodes' edges moved by 15 to 78 ps. The same band 2 run with its
periods sized from the recorded tuning table instead of the measured band ends moved S5's rise by 2.70 ps.

**Cause.** The load goes on through an nfet alone, which passes a rise only up to VDD less its threshold.
S5 is the NAND3's output, and its rise sits high in the swing where the 20 to 80% slew is read, so the
capacitor leaves that part of the edge nearly unloaded, by an amount that changes with the band's
waveform.

**Tried and not adopted.** A transmission gate (the same nfet and a 2/0.15 um pfet in antiphase) into 3 fF
moved S5's rise by 13 to 20 ps in bands 0 to 2. But the slopes it gave differ from the nfet's by up to a
factor of three (band 11 at tt: stage 2's rise 0.437 against 0.700, stage 1's fall 0.593 against 0.187),
because a delay answers to the shape of its input edge and not to its 20 to 80% slew alone. With it the
agree bench at tt (`signoff sim signoff/posring.toml agree --corner tt_025C_1v80`, schematic against the
model) read phase_step_error_pct 17.0 against 6.59 with the nfet. The model bench moved as well
(jitter_det_ps 0.905 against 1.781 at ss, 0.775 against 1.901 at ff).

**Fix.** The nfet load stays. A band whose slope run moves an input edge by under 1 ps is run again with
four times the load, and the characteriser's report names the band. Every band that the model, agree
and loop benches measure passed the first run at all three corners, so their tables are the same as
before. In the band 2 run above, four times the load moved S5's rise by 11.2 ps.
