* Tap copy switches

.subckt tap inp inn sump sumn leftp leftn rightp rightn vcmx bottom top dump vss track_w=2u plate_w=0.6u track_l=0.7u plate_l=0.13u

* track the input
* Every tap must deliver its charge with the same delay behind the input, because a tap that samples a
* different instant leaks the alias tone through the zeros of N'(z). The network sets the widths per tap
* from the tap bench, which compares the charge each tap delivers against a moving input.
* L of 0.7 um or more (1 um in the X taps): at 0.5 um the threshold rises enough to leave 94 mV of overdrive at the slow corner
Xtrackp inp leftp top vss switch_n w={track_w} l={track_l}
Xtrackn inn leftn top vss switch_n w={track_w} l={track_l}

* bottom plates to vcmx, opened first
* Both terminals sit at vcmx, so L = 0.13 um keeps the overdrive and carries a fifth of the channel charge of
* a 0.5 um device. Widths scale with the tap capacitor, 0.15 um at least.
Xbottomp rightp vcmx bottom vss switch_n w={plate_w} l={plate_l}
Xbottomn rightn vcmx bottom vss switch_n w={plate_w} l={plate_l}

* dump into the integrator
* Shorting the left plates together moves only differential charge, so no reference absorbs the dump.
* The short sees the signal range, so it is sized like the track switch.
Xshort leftp leftn dump vss switch_n w={track_w} l={track_l}
Xdumpp rightp sump dump vss switch_n w={plate_w} l={plate_l}
Xdumpn rightn sumn dump vss switch_n w={plate_w} l={plate_l}

* estimated wiring
Cwire_leftp leftp vss 3f
Cwire_leftn leftn vss 3f
Cwire_rightp rightp vss 3f
Cwire_rightn rightn vss 3f
.ends tap
