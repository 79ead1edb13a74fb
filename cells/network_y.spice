* Y tap network

* z^0 tap, smallest switches
* The path carries (1 - z^-3), so an error in this 3.6 fF capacitor vanishes at DC and in the alias band.
* The lift is sized like the X taps', for 0.1 V above vcmx at full scale at ff, 105 C, 1.08 V.
.subckt tap_y0 inp inn sump sumn vcmx bottom top dump vdd vss
Xswitches inp inn sump sumn leftp leftn rightp rightn vcmx bottom top dump vdd vss tap track_w=0.15u plate_w=0.15u lift=1.45u
Xcapp rightp leftp cap_y0
Xcapn rightn leftn cap_y0
.ends tap_y0

.subckt network_y inp inn sump sumn vcmx
+ bottoma topa dumpa bottomb topb dumpb vdd vss

* two copies
Xtapa inp inn sump sumn vcmx bottoma topa dumpa vdd vss tap_y0
Xtapb inp inn sump sumn vcmx bottomb topb dumpb vdd vss tap_y0
.ends network_y
