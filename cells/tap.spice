* Tap copy switches

.subckt lift_gate top dump kick vdd vss

* NOR of the track and dump gates, with a low threshold
* The weak PMOS stack lets the kick rise only once the track gate is below about 0.4 V, where the track switch
* no longer conducts. A kick that rose earlier drained part of the lift into the input, more at low input levels.
XMN1 kick top vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMN2 kick dump vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP1 kick top stack vdd sg13_lv_pmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP2 stack dump vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u
.ends lift_gate

.subckt tap inp inn sump sumn leftp leftn rightp rightn vcmx bottom top dump vdd vss track_w=2u plate_w=0.6u track_l=0.7u plate_l=0.13u lift=1.5u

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

* lift the floating plates from the opening of the track switch to the dump
* The track switch's charge and the input's motion after sampling leave the bottom plates up to 0.3 V below
* vcmx, where the plate switches leak at 105 C over a monitoring-range wait. The lift holds them above vcmx,
* and it falls as the dump starts so that the short still equalizes the left plates of the small taps.
Xkick top dump kick vdd vss lift_gate
Xliftp leftp kick cap_cmim w={lift} l={lift}
Xliftn leftn kick cap_cmim w={lift} l={lift}

* estimated wiring
Cwire_leftp leftp vss 3f
Cwire_leftn leftn vss 3f
Cwire_rightp rightp vss 3f
Cwire_rightn rightn vss 3f
.ends tap
