# Stops: the reference-loss deck kept the fine lines of the old presets

**Seen.** On the varactor-DAC ring the reference-loss deck at tt (`signoff sim signoff/posring.toml refloss
--corner tt_025C_1v80`, schematic) ran at a period of 1.5951 ns, 4.5% fast of 600 MHz, with e of 1089 ps
before the loss.

**Cause.** The deck takes C0 to C15 from benches/codes_n24.sp, which scripts/gen_codes.py writes, and its
own C16 to C23, one line pattern below the preset, written into the deck itself for the switched-cell ring. When the
presets and codes were made again for the varactor cells, those eight lines stayed, and the ring ran a
pattern of the new band with fine lines of the old word.

**Fix.** C16 to C23 are those of the word one pattern below each new preset (tt band 11 word 293, ss band 14
word 313, ff band 8 word 323). tests/bench/test_stop_codes.py rebuilds that pattern from
benches/presets.sp and the encoder table and compares it with the deck's lines, so a preset made again
without the deck fails the project's tests. The deck then read 1.6758 ns at tt and e of 184 ps before the
loss, locked.
