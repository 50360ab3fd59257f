# Ladder layout

The ladder is drawn by one Magic script, layout/m2m_ladder.tcl, which writes build/layout/m2m_ladder.gds and .mag:

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/m2m_ladder.tcl

The script also computes the wiring resistance of every leg and series path from the shapes it draws, prints the worst of each kind, and exits with status 1 when one is over budget. It draws every device of cells/m2m_ladder.spice: 87 main units (W = 8 um, L = 4 um) and 118 trim units (W = 1 um, L = 8 um), all nfet_01v8_lvt with one finger.

![layout](../m2m_ladder_layout.png)

The figure is made by scripts/plot_layout.py from the GDS of the build above. It shows diffusion, poly, met1 and met2 only, because the bus planes on met3 and met4 cover everything.

## Floorplan

Five blocks stand side by side, with their own dummies and substrate ring each: the main ladder on the right, then the split block, then the trim sub-ladders of bits 9, 8, 7 and 6. The blocks together measure 430 x 100 um over the bus planes. The feeds that join them run above and below, and the bounding box that signoff reports as m2m_ladder.area_um2 is 71,900 um2.

Every block has five rows of units and the same order of rows:

| Row | Main block | Trim sub-ladder |
|---|---|---|
| 4 | busp and busn switches of bits 9, 7, 5, 3, 1 | switches of the even sections |
| 3 | static units of bits 9, 7, 5, 3, 1 | their static units |
| 2 | series units 9 to 1, endlower, endupper | series units and the end pair |
| 1 | static units of bits 8, 6, 4, 2, 0 | static units of the odd sections |
| 0 | busp and busn switches of bits 8, 6, 4, 2, 0 | switches of the odd sections |

The current in every unit flows vertically, so each unit has a source or drain terminal on its top and bottom edge, 8 um wide for a main unit. Units that share a node face each other across a channel or stand side by side in it, and the node is one plate of met1 and met2 in that channel, joined by via1 arrays. The series units alternate in orientation, so their nodes alternate between the channel above row 2 and the one below it, and each static unit stands over the node it hangs from. Its busp switch stands straight above (or below) it and its busn switch one column over. Inner channels are 6 um high in the main block and 5 um in the trim blocks. The outer channels are 6 um high and carry the bus terminals.

The 46 pool units fold column by column through all five rows left of the main ladder. Successive units in a column face each other, and the turns are made side by side in the outer channels. The end of the pool chain reaches the split block through a met2 and met3 link in the channel between rows 2 and 3. The split block holds the split chain, the four entry units and both dump networks. It feeds the top node of each sub-ladder (r9_7, r8_6, r7_4, r6_3) through met2 risers with met3 alongside and met1 runs above or below the blocks.

busp is a met3 plane and busn a met4 plane over all five blocks. Each switch drain plate carries via1 and via3 arrays near the unit and a via2 array in the outer part of the plate. A busn plate has its own met3 island in a hole of the busp plane. The gates on vdd are continuous poly bars along each row, joined to vdd by a local-interconnect line in the leftmost column gap. Each switch gate leaves the block on a local-interconnect line to a labelled met1 pad outside the substrate ring.

Each block is surrounded by one column of dummy units on each side and one row above and below. Their gate, source and drain are tied to the vss ring, so LVS drops them. Substrate taps run along every channel (the gate lines cut the outer ones) and under the left and right ring, which keeps every diffusion within the 15 um of rule LU.2.

## Ports

| Port | Label |
|---|---|
| bottom | met1, on the node plate of static9 and series9 |
| busp, busn | met3 and met4, on the planes above the main switches |
| vdd | met1, on the line that joins the gate lines of the five blocks |
| gp0 to gn9, tp9_0 to tn6_3 | met1 pads above and below the switch rows |
| vss | met1, on the ring of the main block |

## Matching

All main units are one drawn cell and all trim units another, with the same plates, contacts and via arrays on every terminal. Every unit has a dummy or another unit of its kind on each side at the unit pitch, except where the row plan leaves a slot empty, mostly in rows 1 and 3.

The sections are not placed on a common centroid. Bits 9 to 6 sit in consecutive columns and alternate between the upper and lower half, so their centroids (printed by the script) are:

| Bit | x (um) | y (um) |
|---|---|---|
| 9 | 11.2 | 36.7 |
| 8 | 20.8 | 10.2 |
| 7 | 30.4 | 36.7 |
| 6 | 40.0 | 10.2 |

A section cannot be split about a common centre without a link across at least two unit pitches. By the script's own plate formula a 2-pitch lateral link in a 6 um channel is 0.21 ohm. The bus via stack and plane run of a main switch are already 0.111 ohm, so a leg through such a link would be about 0.32 ohm, over the 0.25 ohm budget. Only this floorplan was built. Common centroid for bits 9 to 6 remains open.

## Wiring resistance

The budget is 1e-4 of the unit's own resistance: 0.25 ohm for paths between main units and 4 ohm for paths between trim units (16 times the main unit's resistance). The script uses these sheet and cut resistances:

| Layer | Value |
|---|---|
| met1, met2 | 0.125 ohm/sq |
| met3, met4 | 0.047 ohm/sq |
| via1 | 4.5 ohm per cut |
| via2, via3 | 3.41 ohm per cut |

Cut counts are those of Magic's cut arrays, less one row and one column. A vertical junction between facing units is counted over their overlap and the channel height plus 0.29 um. A lateral join is counted centre to centre over the plate height. In both cases met1 is taken in parallel with met2 and the via1 arrays at both ends. The units' own diffusion contacts, local interconnect and mcon are part of every unit and are not counted. The bus run from a via stack to the port label is counted on the plane with 60 % of its height (or width) as the current's width, which allows for the holes in the busp plane.

Worst paths, as printed by the build above:

| Path | Worst | Limit | Where |
|---|---|---|---|
| main leg | 0.218 ohm | 0.25 | static9 to swn9 (0.107) and its bus stack and run (0.111) |
| main series | 0.107 ohm | 0.25 | series1 to endlower on n0 |
| pool chain | 0.212 ohm | 0.25 | pool45 to split9 and entry9, through the link |
| trim leg | 1.11 ohm | 4 | dump5 to dumpp5b and busp |
| trim series | 3.45 ohm | 4 | feed of r9_7 from the split block |

## Verification

`signoff run signoff/m2m_ladder.toml`, on commit e73c238 with these files added, ended in SIGNOFF PASS. The kit's KLayout deck and Magic's full rules find no error, LVS matches the schematic, and the fault tests/faults/narrow_msb_switch.patch (swp9 drawn 7.5 um wide) fails LVS. The ladder_dnl row of that run, on the extracted ladder alone with nominal devices:

| Corner | dnl_max_lsb | Limit |
|---|---|---|
| tt | 0.027 | 0.5 |
| slow | 0.057 | 0.5 |
| fast | 0.035 | 0.5 |

The extraction holds capacitance only, so the wiring resistance enters these figures through nothing but the script's budget above. Mismatch was not simulated in that run.

## Problems met

The first build merged every busp (and busn) terminal of a channel into one plate across the row, and the script's own plate check stopped it. Plates are now split wherever a column is left out.

Magic's LU.2 rule found diffusion more than 15 um from a tap, because taps were only in the ring. Tap strips now run along every channel.

The first routed feeds put the met1 runs of r8_6 and r7_4 over the gate pads under the trim blocks. LVS reported the gate ports of sub-ladder 9 shorted together. The runs now clear the pads by 2 um.

The first complete build printed 0.45 ohm on the leg of the end pair and 1.4 ohm on the pool link. The leg was cut by a full-height channel plate where nothing faces it, by 6 um outer channels and by splitting the drain plate between via1 and via3 near the unit and via2 beyond. The link was cut by moving the split block to 7 um from the main block and adding met3 alongside met2.
