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
