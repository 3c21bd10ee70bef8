# Loop bench: the slow-side walk runs in the ten locked periods of run B

**Seen.** In the clean-clone sign-off run of bb544b8, run B of the loop bench (ten periods on
transistors from run A's code, the logic in d_cosim) still counted 24 in every period with every
correction of the right sign at tt, ss and ff, but its spectrum moved. The spur read -38.38 / -30.17 /
-37.97 dBc at tt / ss / ff against -36.76 / -43.24 / -34.17 before, the largest line within 12.5 MHz
-19.58 / -23.35 / -21.55 dBc against -35.55 / -32.09 / -35.56, and the time-interval error 41.9 / 27.3 /
33.3 ps rms against 7.5 / 11.1 / 7.5. At tt e went from -82.7 ps to -213.6 ps and back to -76.1 ps
within the ten periods. Run A (the model's settling run) read as before.

**Cause.** Tracking now enters lock from the slow side by a walk: each late decision steps the word up
one LSB, and the first early decision steps it back 4 LSB and hands over to the shift-k loop. Run B
starts on the preset codes with e late of the balance point, so its first decisions are late and the
walk runs inside the ten measured periods. At tt the word went 296.5, 297.5, 298.5, 299.5 and then
back to 295.5, so e swung 140 ps early before the shift-k loop took it back. The old rule stayed in the
shift-k loop from a preset start, with steps of 1/32 LSB.

**Fix.** The first early decision now steps the word back by the plan's loop delay plus one LSB, 2 LSB
(walk_back in posring_ctrl), where it stepped back 4. The walk overshoots by one LSB at N = 24, where the
handshake's delay is one period, and by one LSB of half steps below N = 18, where the delay is two. A
preset start taken as locked without the walk, the plan's other way, was not needed.

On the drawn ring's extraction with 4 LSB (loop bench by signoff sim at ss_125C_1v71, presets band 15
word 168) the walk stepped 165.5 and 166.5 and then back to 162.5, e went from -131.1 to -161.1 ps and
back to -79.8 ps over the ten periods, and the spur read -29.19 dBc (-29.38 at tt, -33.03 at ff in the
sign-off run of d13bcab). With 2 LSB (loop bench by signoff sim at tt and ss on the drawn ring's
extraction, the cells of 00e198d) the word went 186.5, 187.5 and back to 185.5 at tt and 165.5, 166.5 and
back to 164.5 at ss, then down by the shift-k loop's 1/32 LSB a period on early decisions. e stayed within
-126.8 to -89.5 ps at tt and -161.1 to -136.0 ps at ss, and the spur read -33.35 and -33.24 dBc, the
time-interval error 7.7 and 6.1 ps rms.

In the whole 2 us transistor loop at tt on the extraction (make loop-full on e9c9b08) the same walk
stepped up from word 178 to 189 and back 2 LSB to 187. The ring was then left about one LSB fast of the
balance point, with e at -167 to -151 ps and every decision early, and the shift-k loop had moved it one
word by the end, so LOCK did not rise within the 50 periods. The schematic's run with the 4 LSB step back
also ended with LOCK low. Lock over a longer time is the logic bench's to show, where the cold starts
lock at every N and corner on the model.

**Seen again.** On the drawing with group 3 at 2.1 um the same walk takes run B at ss off its start. Run B
starts 4.8 ps early of the transistors' flip (loop bench by signoff sim at ss on ffae1eb, the model with
the measured injection advance), its first five decisions read early and step the word down one LSB each,
and e swings late to -59.7 ps and back (decisions EEEEELLLLLL), so the spur reads -29.93 dBc. In the
transistor relock at tt (try-relock at 7178135, eighteen periods before the nap) the walk from the preset
stepped the word up from 177 to 182 before its first early decision, because e lags the lines by about
four periods there, and its step back of 2 left the ring 2.5 LSB fast of the transistors' balance. The
ring was then held by the pulse's trailing edge (e -197 to -230 ps) until the nap, every decision early
and the word moving 1/32 LSB a decision, and LOCK never rose.

**Fix.** Both runs start in lock, as the specification's ten-period run asks, so they now start from the
override codes taken as locked. OVERRIDE.LOCKED (bit 25) with PRESET loads the codes without the walk,
straight into the shift-k loop, and the d_cosim wrapper sets it from its pin `plocked`, which run B of the
loop bench and the relock bench drive high. The walk stays for every other load, the plain override start
included, where the phase is not known. The logic bench's preset_locked cases restart a locked loop from
its own codes with LOCKED set at N = 12 and 24 at every corner, and check that the word stays within one
LSB over the first 16 periods.

With the bit set (loop bench by signoff sim on 963098c) every decision of run B reads early at ss and the
word steps down 1/32 LSB a period, from 252.5 to 252.19. e stays within -174.2 to -154.4 ps and the spur
reads -39.14 dBc (time-interval error 4.8 ps rms). At ff the decisions read LLLEEEEEEEE, the word moves
within 69.375 to 69.594, e within -97.7 to -80.1 ps, and the spur reads -34.29 dBc against -37.23 with
the walk.
