# Trim that could only subtract

The trim first planned for the ladder carved its branches out of each trimmed bit's own leg: a few sections
of the leg's current split off and steered either with the bit or to a fixed bus. A bit
so trimmed can only lose current, so its weight ranges from its nominal value downwards,
and the nominal carry step sat at the top end of every range. Half of all mismatch
samples need a bit that is heavier than nominal, and those could not be trimmed. Steering
the carved branches against the bit's complement instead changes nothing, because the
current still comes from the bit itself.

The fix takes the trim current from a separate pool branch at the ladder's bottom node.
A branch added at the node where the input current enters takes a share of that current
and leaves every binary ratio of the main ladder exact. The pool is split into the four
trim sub-ladders, and each trim branch follows either the bit or its complement. Following
the complement subtracts the branch from the bit's weight and adds a constant that the
summing nodes cancel, because they are reset with the DAC at code 0. The trim is then
symmetric about nominal. The pool lowers the converter's gain by its share of the input
current, which the load resistors compensate.

This was found in the analysis of the plan, before any simulation.

## Trim codes of the W/L 12/6 ladder

The codes below are found at tt by ladder_dnl on the drawn and extracted ladder. The first column is the ladder without mismatch (`signoff run -j 2 signoff/m2m_ladder.toml` on commit edcad22, a commit of an earlier session that was not kept, whose ladder netlist is that of commit 6c5ac00, drawn with full bus planes), for the converter benches to hold. The others are the least and greatest code over the ten mismatch samples of `signoff sim signoff/filadder.toml ladder_dnl --samples 10 -j 2` (run by `make gain JOBS=2` on commit 6639e35, not kept, the same ladder, and again with the same codes on commit 96f8466), which finds the same codes at every corner because it always searches at tt.

| Bit | Without mismatch | Least | Greatest | End stops |
|---|---|---|---|---|
| 9 | 158 | 145 | 176 | 0, 255 |
| 8 | 71 | 65 | 77 | 0, 127 |
| 7 | 17 | 14 | 19 | 0, 31 |
| 6 | 8 | 7 | 11 | 0, 15 |

With W/L 8/4 units the codes without mismatch were 160, 71, 17 and 8. No sample came nearer than 79 codes to an end stop on bit 9 or 4 codes on bit 6, and the residual carry error after trim stayed within ±0.031 LSB.
