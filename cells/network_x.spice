* X tap network

* Track widths put every tap's charge delay midway between its slow and fast corner values in the burst range
* of the tap bench, so that the spread is alike at all three corners.
* Track switches are 1 um long except in the 6.5 fF tap. Its 0.17 um width keeps its delay moving with the
* others' over the corners, where 0.3 um did not, so its length sets the delay instead. Its lift is larger than
* its bottom plates need, because the added load on its left plates also narrows that spread.
* Each lift holds the bottom plates at least 0.1 V above vcmx at full scale at ff, 105 C, 1.08 V.

.subckt tap_x1 inp inn sump sumn vcmx bottom top dump vdd vss
Xswitches inp inn sump sumn leftp leftn rightp rightn vcmx bottom top dump vdd vss tap track_w=1.28u plate_w=0.24u track_l=1.0u lift=1.9u
Xcapp rightp leftp cap_x1
Xcapn rightn leftn cap_x1
.ends tap_x1

.subckt tap_x2 inp inn sump sumn vcmx bottom top dump vdd vss
Xswitches inp inn sump sumn leftp leftn rightp rightn vcmx bottom top dump vdd vss tap track_w=2.19u plate_w=0.45u track_l=1.0u lift=2.1u
Xcapp rightp leftp cap_x2
Xcapn rightn leftn cap_x2
.ends tap_x2

.subckt tap_x3 inp inn sump sumn vcmx bottom top dump vdd vss
Xswitches inp inn sump sumn leftp leftn rightp rightn vcmx bottom top dump vdd vss tap track_w=2.59u plate_w=0.6u track_l=1.0u lift=2.2u
Xcapp rightp leftp cap_x3
Xcapn rightn leftn cap_x3
.ends tap_x3

.subckt tap_x4 inp inn sump sumn vcmx bottom top dump vdd vss
Xswitches inp inn sump sumn leftp leftn rightp rightn vcmx bottom top dump vdd vss tap track_w=2.09u plate_w=0.41u track_l=1.0u lift=2.1u
Xcapp rightp leftp cap_x4
Xcapn rightn leftn cap_x4
.ends tap_x4

.subckt tap_x5 inp inn sump sumn vcmx bottom top dump vdd vss
Xswitches inp inn sump sumn leftp leftn rightp rightn vcmx bottom top dump vdd vss tap track_w=1.04u plate_w=0.2u track_l=1.0u lift=1.9u
Xcapp rightp leftp cap_x5
Xcapn rightn leftn cap_x5
.ends tap_x5

.subckt tap_x6 inp inn sump sumn vcmx bottom top dump vdd vss
Xswitches inp inn sump sumn leftp leftn rightp rightn vcmx bottom top dump vdd vss tap track_w=0.17u plate_w=0.15u track_l=0.75u lift=1.7u
Xcapp rightp leftp cap_x6
Xcapn rightn leftn cap_x6
.ends tap_x6

.subckt network_x inp inn sump sumn vcmx
+ bottom1a top1a bottom2a top2a bottom2b top2b bottom3a top3a bottom3b top3b
+ bottom4a top4a bottom4b top4b bottom5a top5a bottom5b top5b bottom5c top5c
+ bottom6a top6a bottom6b top6b bottom6c top6c dump_single dump_pair_a dump_pair_b dump_triple_a
+ dump_triple_b dump_triple_c
+ vdd vss

* Copies that dump in the same frames share one dump gate.
* z^-1, 1 copy
Xtap1a inp inn sump sumn vcmx bottom1a top1a dump_single vdd vss tap_x1
* z^-2, 2 copies
Xtap2a inp inn sump sumn vcmx bottom2a top2a dump_pair_a vdd vss tap_x2
Xtap2b inp inn sump sumn vcmx bottom2b top2b dump_pair_b vdd vss tap_x2
* z^-3, 2 copies
Xtap3a inp inn sump sumn vcmx bottom3a top3a dump_pair_a vdd vss tap_x3
Xtap3b inp inn sump sumn vcmx bottom3b top3b dump_pair_b vdd vss tap_x3
* z^-4, 2 copies
Xtap4a inp inn sump sumn vcmx bottom4a top4a dump_pair_a vdd vss tap_x4
Xtap4b inp inn sump sumn vcmx bottom4b top4b dump_pair_b vdd vss tap_x4
* z^-5, 3 copies
Xtap5a inp inn sump sumn vcmx bottom5a top5a dump_triple_a vdd vss tap_x5
Xtap5b inp inn sump sumn vcmx bottom5b top5b dump_triple_b vdd vss tap_x5
Xtap5c inp inn sump sumn vcmx bottom5c top5c dump_triple_c vdd vss tap_x5
* z^-6, 3 copies
Xtap6a inp inn sump sumn vcmx bottom6a top6a dump_triple_a vdd vss tap_x6
Xtap6b inp inn sump sumn vcmx bottom6b top6b dump_triple_b vdd vss tap_x6
Xtap6c inp inn sump sumn vcmx bottom6c top6c dump_triple_c vdd vss tap_x6

* estimated wiring
Cwire_inp inp vss 30f
Cwire_inn inn vss 30f
.ends network_x
