# Ladder layout

The ladder is drawn by one Magic script, layout/m2m_ladder.tcl, which writes build/layout/m2m_ladder.gds and .mag:

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/m2m_ladder.tcl

The script also computes the wiring resistance of every leg and series path from the shapes it draws, prints the worst of each kind and the centroids of the sections of bits 9 to 6, and exits with status 1 when a path is over budget. It draws every device of cells/m2m_ladder.spice: 87 main units (W = 12 um, L = 6 um) and 118 trim units (W = 1 um, L = 8 um), all nfet_01v8_lvt with one finger.

![layout](../m2m_ladder_layout.png)

The figure is made by scripts/plot_layout.py from the GDS of the build above (commit a36ca51, a commit of an earlier session that was not kept, whose layout script and ladder netlist are those of commit 6c5ac00). It shows diffusion, poly, met1 and met2 filled, met3 hatched, and met4 (purple) and met5 (black) in outline.

## Floorplan

Five blocks stand side by side, with their own dummies and substrate ring each: the main ladder on the right, then the split block, then the trim sub-ladders of bits 9, 8, 7 and 6. The blocks together measure 522 x 106 um. The feeds that join them and the bus bands run above and below, and the bounding box that signoff reports as m2m_ladder.area_um2 is 90,105 um2 (71,900 um2 with the former W/L 8/4 units). The bus bands lie within the outline that the trim feeds set, so they add no area.

Every block has five rows of units and the same order of rows:

| Row | Main block | Trim sub-ladder |
|---|---|---|
| 4 | busp and busn switches of bits 9, 7, 5, 3, 1 | switches of the even sections |
| 3 | static units of bits 9, 7, 5, 3, 1 | their static units |
| 2 | series units 9 to 1, endlower, endupper | series units and the end pair |
| 1 | static units of bits 8, 6, 4, 2, 0 | static units of the odd sections |
| 0 | busp and busn switches of bits 8, 6, 4, 2, 0 | switches of the odd sections |

The current in every unit flows vertically, so each unit has a source or drain terminal on its top and bottom edge, 12 um wide for a main unit. Units that share a node face each other across a channel or stand side by side in it, and the node is one plate of met1 and met2 in that channel, joined by via1 arrays. The series units alternate in orientation, so their nodes alternate between the channel above row 2 and the one below it. Each node plate spans the two columns of the series units that meet on it, and the static unit stands over one of them. Its busp switch stands straight above (or below) it and its busn switch one column over. Inner channels are 6 um high in the main block and 5 um in the trim blocks. The outer channels are 6 um high and carry the bus terminals.

The 46 pool units fold column by column through all five rows left of the main ladder. Successive units in a column face each other, and the turns are made side by side in the outer channels. The end of the pool chain reaches the split block through a met2 and met3 link in the channel between rows 2 and 3. The link is 22 um high in the 7 um gap between the blocks, and its met3 keeps that height over the edge of the main block up to the plate of pool45. The split block holds the split chain, the four entry units and both dump networks. It feeds the top node of each sub-ladder (r9_7, r8_6, r7_4, r6_3) through met2 risers with met3 alongside and met1 runs above or below the blocks.

The buses are described under Buses below. The gates on vdd are continuous poly bars along each row, joined to vdd by a local-interconnect line in the leftmost column gap. Each switch gate leaves the block on a local-interconnect line to a labelled met1 pad outside the substrate ring.

Each block is surrounded by one column of dummy units on each side and one row above and below. Their gate, source and drain are tied to the vss ring, so LVS drops them. Substrate taps run along every channel (the gate lines cut the outer ones) and under the left and right ring, which keeps every diffusion within the 15 um of rule LU.2.

## Buses

Each bus is held at 0.6 V by a cascode whose loop must settle the DAC, and the idle bus's pole is the cascode's g_m over the bus capacitance. The bus metal is therefore kept off the ladder's nodes and the two buses apart, as far as the wiring budget allows. In the main block the switches stand in rows 0 and 4 with their drain plates in the outer channels, busp at the odd columns 1 to 9 and busn at the even columns 2 to 10. busn has one more terminal, the end pair's, in the channel below row 2.

| Bus | Metal in the main block | Metal to the other blocks |
|---|---|---|
| busp | two met3 bands, 122.7 um wide and 50.8 um high, one from the middle of row 4 upwards and one from the middle of row 0 downwards, doubled on met4 beyond 1.2 um from the busn plane; a 20 um met3 join down the middle of the array (column 5) | met4 straps above the blocks (11.8 um) and below them (13.9 um), met3 fingers from each plate to the strap |
| busn | one met5 plane, 165 x 69 um, from the left edge of the busp bands to the ring of the main block and from the bottom of the lower switch plates to the top of the upper ones | met5 straps 14 um high along the upper and lower switch rows, met5 over each block from its lowest to its highest busn plate |

Every bus plate carries stacked via2, via3 (busn) and via4 (busn) arrays over its whole face, on a met3 island and, for busn, a met4 island. via1 stays in two parts, clear of the mcon rows. A busn island lies in a hole of the busp band, 0.55 um clear of it. Trim plates are too narrow for a via4 cut, so a busn met4 island in a trim block is 3.4 um wide, which still keeps it off the busp fingers beside it. The two buses overlap only where busp met3 lies under busn met5: on the busp plates and between the busn holes in the main block, in the join, and along the fingers in the other blocks.

Magic writes the stacked vias as separate cut layers, and both DRC decks accept them. Without the stack, via1 and via2 had to share each plate in a near and a far part, and the busn stack would have added about 0.02 ohm, too much for the busn plane to stop at its plates.

The pins are rectangles: busp 19.6 x 4 um across the join, busn 10 x 10 um at the middle of the busn switches. The level above must connect over the whole pin, because the wiring budget counts no spreading into a narrower wire.

The wiring capacitance of both buses, extracted by `signoff extract signoff/m2m_ladder.toml m2m_ladder` (the sign-off deck, capacitance only) and summed over every capacitor between the bus and each kind of net in build/extracted/m2m_ladder.spice:

| Bus | Coupled to | Full planes (d945af2, not kept) | Bands and plane (a36ca51) |
|---|---|---|---|
| busp | vss and substrate | 0.905 pF | 0.565 pF |
| busp | busn | 4.457 pF | 0.250 pF |
| busp | ladder nodes | 1.836 pF | 0.193 pF |
| busp | switch gate lines | 0.080 pF | 0.073 pF |
| busp | vdd | 0.053 pF | 0.008 pF |
| busp | total | 7.331 pF | 1.089 pF |
| busn | vss and substrate | 0.166 pF | 0.288 pF |
| busn | ladder nodes | 0.218 pF | 0.248 pF |
| busn | switch gate lines | 0.065 pF | 0.068 pF |
| busn | vdd | 0.006 pF | 0.023 pF |
| busn | total | 4.911 pF | 0.878 pF |

Ladder nodes are every net of the ladder other than the buses, vdd, vss and the gate lines. busn couples a little more to vss and the ladder's nodes than before, because busp no longer shields it. The total wiring capacitance that signoff reports as m2m_ladder.wiring_fF fell from 10,347 fF to 4,298 fF. The switch units' own junction and gate capacitance (about 3 pF a bus) comes from the device models and is not in these figures.

## Ports

| Port | Label |
|---|---|
| bottom | met1, on the node plate of static9 and series9 |
| busp | met3, a 19.6 x 4 um pin across the join in the middle of the main array |
| busn | met5, a 10 x 10 um pin at the middle of the busn switches |
| vdd | met1, on the line that joins the gate lines of the five blocks |
| gp0 to gn9, tp9_0 to tn6_3 | met1 pads above and below the switch rows |
| vss | met1, on the ring of the main block |

## Matching

All main units are one drawn cell and all trim units another, with the same plates, contacts and via arrays on every terminal. Every unit has a dummy or another unit of its kind on each side at the unit pitch, except where the row plan leaves a slot empty, mostly in rows 1 and 3.

The sections of bits 9 to 6 are placed with their centroids as close as the row plan and the wiring budget allow. In the main block the static unit of an odd bit stands on the right column of its node plate and that of an even bit on the left one, and every busn switch stands one column right of its busp switch. Of the placements that keep each switch pair in its own two columns, this one brings the four centroids closest together in x. The centroids printed by the script are:

| Bit | x (um) | y (um) |
|---|---|---|
| 9 | 23.0 | 44.2 |
| 8 | 26.4 | 12.7 |
| 7 | 50.2 | 44.2 |
| 6 | 53.6 | 12.7 |

In x the four centroids now span 30.6 um, 2.25 unit pitches. Drawn as before, with every static unit on the right column of its node and its busn switch to the left, they spanned 3 pitches (16.2 to 57.0 um with W/L 12/6 units). The series chain runs left to right, so bit 7 lies at least two columns right of bit 9, and bit 6 two columns right of bit 8.

In y the sections of the odd bits stand above the series row and those of the even bits below it, 31.5 um apart. A section's static unit shares its mid node with both switches, so the three stand in the two rows that face one channel, and the node plates of the series chain fill both channels beside row 2. The spacing in y is therefore set by the inner channel height. With 5 um inner channels the centroids come 29.0 um apart, but the lateral join of a busn switch to its static unit rises, and the worst main leg reaches 0.273 ohm against the 0.247 ohm budget (a build of the script with that one change). A common centroid for bits 9 to 6 would need a floorplan in which a section is split about a common centre, with links across at least two unit pitches. By the script's plate formula such a link in a 6 um channel is about 0.28 ohm with 13.6 um pitches, over the budget on its own, so it was not built.

## Wiring resistance

The budget is 1e-4 of the unit's own resistance: 0.247 ohm for paths between main units (R_unit = 2.47 kohm, the main ladder's input resistance at tt) and 3.95 ohm for paths between trim units (16 times the main unit's resistance). The script uses these sheet and cut resistances:

| Layer | Value |
|---|---|
| met1, met2 | 0.125 ohm/sq |
| met3, met4 | 0.047 ohm/sq |
| met5 | 0.029 ohm/sq |
| via1 | 4.5 ohm per cut |
| via2, via3 | 3.41 ohm per cut |
| via4 | 0.38 ohm per cut |

Cut counts are those of Magic's cut arrays, less one row and one column. A vertical junction between facing units is counted over their overlap and the channel height plus 0.29 um. A lateral join is counted centre to centre over the plate height. In both cases met1 is taken in parallel with met2 and the via1 arrays at both ends. The units' own diffusion contacts, local interconnect and mcon are part of every unit and are not counted. Each bus leg adds its via stack and the run to the centre of its pin:

| Terminal | Run |
|---|---|
| busn, main block | on the met5 plane, with 60 % of its height (or width) as the current's width |
| busp, main block | from the stack up (or down) to the met4 at the width of the neck, along the band with 60 % of its met3 and met4 height, back through the neck (the 13.3 um of band between the busn holes beside the join) and down the join at its width |
| other blocks | the finger or riser and its via3 array, then the whole distance in x and y to the pin at the width of the bus's narrowest strap (11.8 um for busp, 14 um for busn) |

A finite-difference solve of the drawn met3 and met4 (busp) and met5 (busn) of the main block, on a 0.5 um grid with the via arrays and the pin as ideal contacts, gave runs below the script's for every end switch: 0.037 against 0.052 ohm for swn9 and 0.153 against 0.170 ohm for swp1. With a 1 um square in place of the pin the solve gives 0.048 and 0.170 ohm, the latter equal to the script's figure. This check was made outside the project, on the GDS of commit a36ca51, and is not repeated by any target.

Worst paths, as printed by `make layout`:

| Path | Worst | Limit | Where |
|---|---|---|---|
| main leg | 0.227 ohm | 0.247 | static9 to swn9 (0.146) and its bus stack and run (0.082) |
| main leg to busp | 0.217 ohm | 0.247 | static9 to swp9 (0.037) and its bus stack and run (0.180), the same for bits 8, 1 and 0 |
| main series | 0.146 ohm | 0.247 | series4 to series3 on n3 |
| pool chain | 0.196 ohm | 0.247 | pool45 to split9 and entry9, through the link |
| trim leg | 3.12 ohm | 3.95 | tendlower7 to tendupper7 and busp, through its riser |
| trim series | 3.49 ohm | 3.95 | feed of r9_7 from the split block |

These are from commit a36ca51. The busp figure is not among the script's printed lines. It was read from a copy of the script that printed every main leg. With full bus planes (commit d945af2, not kept) the worst main leg was 0.231 ohm (endlower to endupper) and the worst trim leg 1.15 ohm (dump5 to dumpp5b).

## Verification

`signoff run -j 2 signoff/m2m_ladder.toml` on commit a36ca51 ended in SIGNOFF PASS. The kit's KLayout deck and Magic's full rules find no error, LVS matches the schematic, and the fault tests/faults/narrow_msb_switch.patch (swp9 drawn 11.5 um wide) fails LVS. The ladder_dnl row of that run, on the extracted ladder alone with nominal devices:

| Corner | dnl_max_lsb | Limit | Trim codes of bits 9, 8, 7, 6 |
|---|---|---|---|
| tt | 0.022 | 0.5 | 158, 71, 17, 8 |
| slow | 0.050 | 0.5 | 158, 71, 17, 8 |
| fast | 0.024 | 0.5 | 158, 71, 17, 8 |

The codes are found at tt in every run and held at the corner. With W/L 8/4 units they were 160, 71, 17 and 8.

`signoff sim signoff/filadder.toml ladder_dnl --corner slow --samples 10 -j 2` on commit a36ca51 gave 0.391 LSB at the worst sample (sample 5), as did the same run on commit 96f8466, against the limit of 0.5 LSB:

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| dnl_max_lsb | 0.160 | 0.290 | 0.247 | 0.200 | 0.391 | 0.186 | 0.092 | 0.085 | 0.108 | 0.125 |

These are the figures of the ladder with full bus planes, to the last digit. ladder_dnl is a DC sweep, so wiring capacitance cannot move it. The bus loops' settling, which the change is for, is judged by dac_settle and loops on the whole converter, and neither was run with this layout here.

The extraction holds capacitance only, so the wiring resistance enters the simulated figures through nothing but the script's budget above.

With full bus planes the buses' wiring capacitance grew with the larger units, from 5.64 pF (busp) and 3.85 pF (busn), 3.49 pF of it between them, with W/L 8/4 units (commit 07e21d8, not kept) to the full-plane figures in the table under Buses.

## Problems met

The first build merged every busp (and busn) terminal of a channel into one plate across the row, and the script's own plate check stopped it. Plates are now split wherever a column is left out.

Magic's LU.2 rule found diffusion more than 15 um from a tap, because taps were only in the ring. Tap strips now run along every channel.

The first routed feeds put the met1 runs of r8_6 and r7_4 over the gate pads under the trim blocks. LVS reported the gate ports of sub-ladder 9 shorted together. The runs now clear the pads by 2 um.

The first complete build printed 0.45 ohm on the leg of the end pair and 1.4 ohm on the pool link. The leg was cut by a full-height channel plate where nothing faces it, by 6 um outer channels and by splitting the drain plate between via1 and via3 near the unit and via2 beyond (the split was later replaced by stacked vias). The link was cut by moving the split block to 7 um from the main block and adding met3 alongside met2.

With W/L 12/6 units the pool chain came to 0.249 ohm with a 22 um link, over the 0.247 ohm budget of the new unit, because the link narrowed to the channel height over the edge of the main block (0.258 ohm with the former 12 um link). Its met3 now keeps the link's full height up to the plate of pool45, which gives 0.196 ohm with the 22 um link and 0.222 ohm with a 12 um one. The link cannot grow higher in the gap as drawn, because its top edge is 0.6 um below the met2 riser of the r9_7 feed, which stands in the same gap, and a 24 um link overlaps that riser.

The first build with bus bands failed LVS with 39 busn drains unconnected. The hole cut in the busp band for each busn island was cut after that plate's via2 had been painted, and it removed the via2. The via2 array is now painted last.

The first count of a busp run gave 0.150 ohm for swp9 where the finite-difference solve gave 0.168 and 0.179 ohm (with 10 and 4 um square contacts), because the band's met3 between the holes and the met4 was counted as part of the band's width, while the current crosses it at little more than the neck's width. The busn plane was then pulled in to the busn plates, which the stacked vias made affordable, so met4 starts 1.2 um beyond it. The neck is now counted from the stack to the met4, and the pins were drawn as rectangles. The same solve then gave runs below the script's.

A busp plane over the inside of the main array (rows 1 to 3) in place of the bands was built and extracted once. It gave busp 1.44 pF, 0.65 pF of it to the ladder's nodes, against 1.18 pF for the bands at that stage, so the bands were kept.

The bands and plane of commit 4bd8aa5 (not kept) gave busp 1.20 pF, busn 0.95 pF and 0.31 pF between them. Narrower busn met4 islands in the trim blocks, met5 over each side block only up to its own plates, 1.2 um between the busp met4 and the busn met5 edges, and an upper busp band no taller than the lower one (commit a36ca51) brought these to the figures above.
