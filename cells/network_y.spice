* Y tap network

* z^0 tap, smallest switches
* The path carries (1 - z^-3), so an error in this 3.6 fF capacitor vanishes at DC and in the alias band.
.subckt tap_y0 inp inn sump sumn vcmx bottom top dump vss
Xswitches inp inn sump sumn leftp leftn rightp rightn vcmx bottom top dump vss tap track_w=0.15u plate_w=0.15u
Xcapp rightp leftp cap_y0
Xcapn rightn leftn cap_y0
.ends tap_y0

.subckt network_y inp inn sump sumn vcmx
+ bottoma topa dumpa bottomb topb dumpb vss

* two copies
Xtapa inp inn sump sumn vcmx bottoma topa dumpa vss tap_y0
Xtapb inp inn sump sumn vcmx bottomb topb dumpb vss tap_y0
.ends network_y
