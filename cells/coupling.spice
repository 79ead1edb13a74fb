* Coupling branch switches

.subckt coupling sourcep sourcen sump sumn leftp leftn rightp rightn vcmx bottom top dump vdd vss

* track the source integrator
* 12/0.6 um keeps the 0.65 pF branch at a 1.15 ns time constant with 120 mV of overdrive at the slow corner
Xtrackp sourcep leftp top vss switch_n w=12u l=0.6u
Xtrackn sourcen leftn top vss switch_n w=12u l=0.6u
* Plate switches at vcmx are 0.13 um long with the resistance of the 12/0.6 um track switch, so each
* edge moves a twentieth of the channel charge through vcmx.
Xbottomp rightp vcmx bottom vss switch_n w=2.6u l=0.13u
Xbottomn rightn vcmx bottom vss switch_n w=2.6u l=0.13u

* dump into the next integrator
Xshort leftp leftn dump vss switch_n w=12u l=0.6u
Xdumpp rightp sump dump vss switch_n w=1.04u l=0.13u
Xdumpn rightn sumn dump vss switch_n w=1.04u l=0.13u

* lift the floating plates once the track switch is off
* The track gate's overlap charge pushes the floating plate pair about 0.24 V down, and at 105 C the plate
* switches, then below vcmx, leak it away over a monitoring-range half period. The lift leaves the plates
* above vcmx, where those switches stay off, and moves no charge onto the capacitor.
Xkick top kick vdd vss invert
Xkickp leftp kick cap_cmim w=1.5u l=1.5u
Xkickn leftn kick cap_cmim w=1.5u l=1.5u

* estimated wiring
Cwire_leftp leftp vss 5f
Cwire_leftn leftn vss 5f
Cwire_rightp rightp vss 5f
Cwire_rightn rightn vss 5f
.ends coupling
