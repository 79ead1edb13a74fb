* Phase driver stages

.subckt retime clk q e_n g vdd vss

* Form AOI21 with clk next to the output
* The clk device sits next to the output so that node stack is already discharged by q and the delay does not depend on when q arrived.
* doubled for the two-high stack
XMN1 y clk stack vss sg13_lv_nmos w=1.2u l=0.13u
+ as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMN2 stack q vss vss sg13_lv_nmos w=1.2u l=0.13u
+ as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMN3 y e_n vss vss sg13_lv_nmos w=0.6u l=0.13u
+ as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMP1 y clk pullup vdd sg13_lv_pmos w=2.4u l=0.13u
+ as=0.696p ad=0.696p ps=5.38u pd=5.38u
XMP2 y q pullup vdd sg13_lv_pmos w=2.4u l=0.13u
+ as=0.696p ad=0.696p ps=5.38u pd=5.38u
XMP3 pullup e_n vdd vdd sg13_lv_pmos w=2.4u l=0.13u
+ as=0.696p ad=0.696p ps=5.38u pd=5.38u

* Buffer onto the switch gates
XMN4 z y vss vss sg13_lv_nmos w=1u l=0.13u
+ as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP4 z y vdd vdd sg13_lv_pmos w=2u l=0.13u
+ as=0.58p ad=0.58p ps=4.58u pd=4.58u
* 0.2 pF edge in about 0.21 ns at tt
XMN5 g z vss vss sg13_lv_nmos w=3u l=0.13u ng=2
+ as=0.87p ad=0.57p ps=7.16u pd=3.76u
XMP5 g z vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
+ as=1.74p ad=1.14p ps=13.16u pd=6.76u

.ends retime

.subckt drive a g vdd vss

* Copy the retime buffer
XMN1 z a vss vss sg13_lv_nmos w=1u l=0.13u
+ as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP1 z a vdd vdd sg13_lv_pmos w=2u l=0.13u
+ as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN2 g z vss vss sg13_lv_nmos w=3u l=0.13u ng=2
+ as=0.87p ad=0.57p ps=7.16u pd=3.76u
XMP2 g z vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
+ as=1.74p ad=1.14p ps=13.16u pd=6.76u

.ends drive

.subckt delay_short a g vdd vss

* Slow the first inverter
* sets about 0.3 ns at tt
XMN1 z a vss vss sg13_lv_nmos w=0.3u l=0.16u
+ as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP1 z a vdd vdd sg13_lv_pmos w=0.6u l=0.16u
+ as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMN2 g z vss vss sg13_lv_nmos w=3u l=0.13u ng=2
+ as=0.87p ad=0.57p ps=7.16u pd=3.76u
XMP2 g z vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
+ as=1.74p ad=1.14p ps=13.16u pd=6.76u

.ends delay_short

.subckt track_release a g vdd vss

* Delay like delay_short, then release the track gate slowly
* A fast fall pushes the large track switch's channel charge onto the floating plate pair, whose plate
* switches then leak it away at 105 C. Falling over about a nanosecond drains it into the low-impedance source.
XMN1 z a vss vss sg13_lv_nmos w=0.3u l=0.16u
+ as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMP1 z a vdd vdd sg13_lv_pmos w=0.6u l=0.16u
+ as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMN2 g z vss vss sg13_lv_nmos w=0.5u l=0.5u
+ as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP2 g z vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
+ as=1.74p ad=1.14p ps=13.16u pd=6.76u
.ends track_release

.subckt delay_long a g g_n vdd vss

* Charge rppd and cmim from an inverter
XMN1 a_n a vss vss sg13_lv_nmos w=1u l=0.13u
+ as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP1 a_n a vdd vdd sg13_lv_pmos w=2u l=0.13u
+ as=0.58p ad=0.58p ps=4.58u pd=4.58u
* about 1.5 ns at tt with C1
XR1 a_n ramp vss rppd w=0.5u l=15u
XC1 ramp vss cap_cmim w=10u l=10u

* Restore the edge
* Three stages follow the ramp because two left the output edge near 0.37 ns at tt.
* small to limit crowbar current on the ramp
XMN2 z1 ramp vss vss sg13_lv_nmos w=0.5u l=0.13u
+ as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMP2 z1 ramp vdd vdd sg13_lv_pmos w=1u l=0.13u
+ as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN3 g_n z1 vss vss sg13_lv_nmos w=1u l=0.13u
+ as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP3 g_n z1 vdd vdd sg13_lv_pmos w=2u l=0.13u
+ as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN4 g g_n vss vss sg13_lv_nmos w=3u l=0.13u ng=2
+ as=0.87p ad=0.57p ps=7.16u pd=3.76u
XMP4 g g_n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
+ as=1.74p ad=1.14p ps=13.16u pd=6.76u

.ends delay_long


.subckt invert a y vdd vss
XMN1 y a vss vss sg13_lv_nmos w=1u l=0.13u
+ as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP1 y a vdd vdd sg13_lv_pmos w=2u l=0.13u
+ as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends invert

.subckt track_gate a g vdd vss

* Open the track switches slowly
* The weak pull-down lets the gate fall over 1 to 2 ns, so the channel charge of the track switch drains into
* the input instead of pushing the floating tap plates below ground, where the plate switches would leak.
XMN1 g a vss vss sg13_lv_nmos w=0.15u l=1u
+ as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMP1 g a vdd vdd sg13_lv_pmos w=2u l=0.13u
+ as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends track_gate

.subckt sample_gate clk window_n g vdd vss

* NOR of the clock and the active-low window
* The clk device sits next to the output in both stacks, so the closing edge follows clk alone.
XMN1 g clk vss vss sg13_lv_nmos w=1u l=0.13u
+ as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN2 g window_n vss vss sg13_lv_nmos w=1u l=0.13u
+ as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP1 g clk stack vdd sg13_lv_pmos w=4u l=0.13u
+ as=1.16p ad=0.6p ps=8.58u pd=4.3u
XMP2 stack window_n vdd vdd sg13_lv_pmos w=4u l=0.13u
+ as=0.6p ad=1.16p ps=4.3u pd=8.58u
.ends sample_gate

.subckt phase_end clk q window_n g vdd vss

* AOI21 without a buffer, for the small loads of the dump switches
* The switches open at the clock edge where q is set, ahead of the sampling branches.
XMN1 g clk stack vss sg13_lv_nmos w=1.2u l=0.13u
+ as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMN2 stack q vss vss sg13_lv_nmos w=1.2u l=0.13u
+ as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMN3 g window_n vss vss sg13_lv_nmos w=0.6u l=0.13u
+ as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMP1 g clk pullup vdd sg13_lv_pmos w=2.4u l=0.13u
+ as=0.696p ad=0.696p ps=5.38u pd=5.38u
XMP2 g q pullup vdd sg13_lv_pmos w=2.4u l=0.13u
+ as=0.696p ad=0.696p ps=5.38u pd=5.38u
XMP3 pullup window_n vdd vdd sg13_lv_pmos w=2.4u l=0.13u
+ as=0.696p ad=0.696p ps=5.38u pd=5.38u
.ends phase_end

.subckt guard_gate clk window_n other g vdd vss

* NOR of the clock, the active-low window and the other common-mode phase
* The other phase arrives through a delay, so each gate rises only after the other has been low for that delay.
XMN1 g clk vss vss sg13_lv_nmos w=1u l=0.13u
+ as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN2 g window_n vss vss sg13_lv_nmos w=1u l=0.13u
+ as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMN3 g other vss vss sg13_lv_nmos w=1u l=0.13u
+ as=0.29p ad=0.29p ps=2.58u pd=2.58u
* 6 um for the three-high stack
XMP1 g clk stack1 vdd sg13_lv_pmos w=6u l=0.13u
+ as=1.74p ad=0.9p ps=12.58u pd=6.3u
XMP2 stack1 other stack2 vdd sg13_lv_pmos w=6u l=0.13u
+ as=0.9p ad=0.9p ps=6.3u pd=6.3u
XMP3 stack2 window_n vdd vdd sg13_lv_pmos w=6u l=0.13u
+ as=0.9p ad=1.74p ps=6.3u pd=12.58u
.ends guard_gate

* Phase driver: sequencer bits p0 to p59 in, switch gates out
* Switch phases arrive active low; the retiming masks (p46, p49, p52) and hold (p53) arrive active high.

.subckt clock_gate clk en clock vdd vss

* NAND of the clock and en
XMN1 clock_b clk stack vss sg13_lv_nmos w=2u l=0.13u
+ as=0.58p ad=0.3p ps=4.58u pd=2.3u
XMN2 stack en vss vss sg13_lv_nmos w=2u l=0.13u
+ as=0.3p ad=0.58p ps=2.3u pd=4.58u
XMP1 clock_b clk vdd vdd sg13_lv_pmos w=2u l=0.13u
+ as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMP2 clock_b en vdd vdd sg13_lv_pmos w=2u l=0.13u
+ as=0.58p ad=0.58p ps=4.58u pd=4.58u

* drive every gate on the clock
* About 250 fF of gates hang on the clock, so this stage keeps its edges near the 100 ps of the clock pin.
XMN3 clock clock_b vss vss sg13_lv_nmos w=6u l=0.13u ng=4
+ as=1.17p ad=0.96p ps=9.16u pd=7.52u
XMP3 clock clock_b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
+ as=2.34p ad=1.92p ps=14.16u pd=11.04u
.ends clock_gate

* Supplies come first: ngspice numparam takes a port named like a global parameter (vdd) as that parameter when it stands late in a long port list.
.subckt phase_driver
+ vdd vss clk en p0 p1 p2 p3 p4 p5 p6
+ p7 p8 p9 p10 p11 p12 p13 p14 p15 p16
+ p17 p18 p19 p20 p21 p22 p23 p24 p25 p26
+ p27 p28 p29 p30 p31 p32 p33 p34 p35 p36
+ p37 p38 p39 p40 p41 p42 p43 p44 p45 p46
+ p47 p48 p49 p50 p51 p52 p53 p54 p55 p56
+ p57 p58 p59 bottom1a top1a bottom2a top2a bottom2b top2b bottom3a
+ top3a bottom3b top3b bottom4a top4a bottom4b top4b bottom5a top5a bottom5b
+ top5b bottom5c top5c bottom6a top6a bottom6b top6b bottom6c top6c dump_single
+ dump_pair_a dump_pair_b dump_triple_a dump_triple_b dump_triple_c ybottoma ytopa ydumpa ybottomb ytopb
+ ydumpb abottom atop adump cbottom ctop cdump shbottom shtrack shshort shflip
+ hold damp damplate clear reset1 reset2 cmfb1 cmfb2

* stop the clock in power-down
* en here is the sequencer's awake line, which is asynchronous to the clock, so the first and last gated pulses
* can be short. No window is open then, because the sequencer clears its windows as the pin en falls and starts
* only after its synchroniser when en rises.
Xclockgate clk en clock vdd vss clock_gate

* inverted clock for the samples taken at falling edges
Xclockn clock clkn vdd vss invert

* X taps sample at rising edges, inside the clock-low half
* Every tap samples through an identical NOR gate, so the taps keep their spacing of one master period.
* Copies that dump in the same frames share one dump gate, driven by the first copy's bit.
Xbottom1a clock p0 bottom1a vdd vss sample_gate
Xtop1a p1 top1a vdd vss track_gate
Xdump_single clock p46 p2 dump_single vdd vss phase_end
Xbottom2a clock p3 bottom2a vdd vss sample_gate
Xtop2a p4 top2a vdd vss track_gate
Xdump_pair_a clock p46 p5 dump_pair_a vdd vss phase_end
Xbottom2b clock p6 bottom2b vdd vss sample_gate
Xtop2b p7 top2b vdd vss track_gate
Xdump_pair_b clock p46 p8 dump_pair_b vdd vss phase_end
Xbottom3a clock p9 bottom3a vdd vss sample_gate
Xtop3a p10 top3a vdd vss track_gate
Xbottom3b clock p12 bottom3b vdd vss sample_gate
Xtop3b p13 top3b vdd vss track_gate
Xbottom4a clock p15 bottom4a vdd vss sample_gate
Xtop4a p16 top4a vdd vss track_gate
Xbottom4b clock p18 bottom4b vdd vss sample_gate
Xtop4b p19 top4b vdd vss track_gate
Xbottom5a clock p21 bottom5a vdd vss sample_gate
Xtop5a p22 top5a vdd vss track_gate
Xdump_triple_a clock p46 p23 dump_triple_a vdd vss phase_end
Xbottom5b clock p24 bottom5b vdd vss sample_gate
Xtop5b p25 top5b vdd vss track_gate
Xdump_triple_b clock p46 p26 dump_triple_b vdd vss phase_end
Xbottom5c clock p27 bottom5c vdd vss sample_gate
Xtop5c p28 top5c vdd vss track_gate
Xdump_triple_c clock p46 p29 dump_triple_c vdd vss phase_end
Xbottom6a clock p30 bottom6a vdd vss sample_gate
Xtop6a p31 top6a vdd vss track_gate
Xbottom6b clock p33 bottom6b vdd vss sample_gate
Xtop6b p34 top6b vdd vss track_gate
Xbottom6c clock p36 bottom6c vdd vss sample_gate
Xtop6c p37 top6c vdd vss track_gate

* Y taps
Xybottoma clock p39 ybottoma vdd vss sample_gate
Xytopa p40 ytopa vdd vss track_gate
Xydumpa clkn p49 p41 ydumpa vdd vss phase_end
Xybottomb clock p42 ybottomb vdd vss sample_gate
Xytopb p43 ytopb vdd vss track_gate
Xydumpb clkn p49 p44 ydumpb vdd vss phase_end

* branch A samples OA1 just after the rising edge that ends phase A
* The branches sample a fixed delay after the edge at which the integrator's inputs open, so that their own
* switch charge cannot reach a summing node that is still connected.
Xaedge clock p46 p45 aedge vdd vss retime
Xabottom aedge abottom vdd vss delay_short
Xatop abottom atop vdd vss track_release
Xadump clkn p49 p47 adump vdd vss phase_end

* branch C and the sample-and-hold sample OA2 just after the falling edge that ends phase B
Xcedge clkn p49 p48 cedge vdd vss retime
Xcbottom cedge cbottom vdd vss delay_short
Xctop cbottom ctop vdd vss track_release
Xcdump clock p46 p50 cdump vdd vss phase_end
Xshedge clkn p52 p51 shedge vdd vss retime
Xshbottom shedge shbottom vdd vss delay_short
Xshtrack shbottom shtrack vdd vss track_release

* hold, and the flip switch that opens about 1.5 ns after it
* The next stage stops sampling at the fall of hold, so the sample-and-hold keeps its loop closed until then.
* The sample-and-hold's output short takes the complement from inside the delay line, so it is closed whenever
* the flip is open. The two edges of each change are one inverter apart.
Xhold p53 hold vdd vss drive
Xshflip p53 shflip shshort vdd vss delay_long

* damping: FB leaves the summing node at the edge and the output a little later
Xdamp clkn p49 p54 damp vdd vss phase_end
Xdamplate damp damplate vdd vss delay_short

* reset
Xclear p55 clear vdd vss invert
Xreset1 p56 reset1 vdd vss invert
Xreset2 p57 reset2 vdd vss invert

* common-mode refresh in the high clock half, sharing in the low half, while the sequencer runs
* Each phase waits for the other through two delay_short stages, because the OTAs open their output-side CMFB
* switches through a slow gate edge, up to about 0.3 ns after cmfb2 falls at the fast corner.
Xcmfb1 clkn p58 cmfb2_late cmfb1 vdd vss guard_gate
Xcmfb2 clock p59 cmfb1_late cmfb2 vdd vss guard_gate
Xcmfb1_wait cmfb1 cmfb1_wait vdd vss delay_short
Xcmfb1_late cmfb1_wait cmfb1_late vdd vss delay_short
Xcmfb2_wait cmfb2 cmfb2_wait vdd vss delay_short
Xcmfb2_late cmfb2_wait cmfb2_late vdd vss delay_short
.ends phase_driver
