* Tap bench circuit

.include cells/capacitors.spice
.include cells/tap.spice
.include cells/network_x.spice
.include cells/network_y.spice
.include cells/coupling.spice
.include cells/phase_driver.spice

.param period={fast > 0.5 ? 24.692n : 868.056n}
.param slot={period/2}
.param cycle={24*slot}
.param common={0.35*vdd}
.param feedback=1p
.param alias_frequency={(1 + 1/64)/(3*period)}
.param cycles=17

* Phase lines as the sequencer drives them
* Each line changes 1 ns after its clock edge with 100 ps edges, like the co-simulation bridges. Slots are
* half periods of the 24-slot cycle, and every tap samples at the rising edge that starts slot 8.
.subckt phase_line out opens=0 closes=1 low=1
.param idle={low*vdd}
.param active={vdd - low*vdd}
Vline out 0 pwl(0 {idle} {opens*slot + 1n} {idle} {opens*slot + 1.1n} {active}
+ {closes*slot + 1n} {active} {closes*slot + 1.1n} {idle} {cycle} {idle}) r=0
.ends phase_line

* Hold a summing node at vcmx through an ideal integrator
* The output reads the charge delivered into the node as -q / feedback.
.subckt virtual_ground sum out vcmx
Eamp out 0 vcmx sum 1e6
Cfeedback sum out {feedback}
Rleak sum out 1e12
.ends virtual_ground

* supply, clock and summing-node common mode
Vdd vdd 0 {vdd}
Vclock clock_source 0 pulse(0 {vdd} 0 100p 100p {period/2 - 100p} {period})
Rclock clock_source clk 50
Vcmx vcmx 0 {0.25*vdd}

* input through the source impedance: tone (differential peak) at the alias frequency F_s(1 + 1/64)
* The sine advances by 1/16 of its period from one cycle to the next, so 16 cycles cover its phase.
Vinp source_p 0 sin({common} {tone/2} {alias_frequency} 0 0 0)
Vinn source_n 0 sin({common} {-tone/2} {alias_frequency} 0 0 0)
Rsourcep source_p inp 200
Rsourcen source_n inn 200
Csourcep inp 0 5p
Csourcen inn 0 5p

* sequencer lines: bottom-plate window, tracking, the dump slots
Xwindow window_n phase_line opens=6 closes=8
Xtrack track_n phase_line opens=7 closes=9
Xamask1 amask1 phase_line opens=10 closes=12 low=0
Xdump1 dump1_n phase_line opens=10 closes=12
Xamask2 amask2 phase_line opens=12 closes=14 low=0
Xdump2 dump2_n phase_line opens=12 closes=14
Xamask3 amask3 phase_line opens=14 closes=16 low=0
Xdump3 dump3_n phase_line opens=14 closes=16
Xamask4 amask4 phase_line opens=16 closes=18 low=0
Xdump4 dump4_n phase_line opens=16 closes=18
Xamask5 amask5 phase_line opens=18 closes=20 low=0
Xdump5 dump5_n phase_line opens=18 closes=20
Xamask6 amask6 phase_line opens=20 closes=22 low=0
Xdump6 dump6_n phase_line opens=20 closes=22
Xcmask cmask phase_line opens=11 closes=13 low=0
Xydump ydump_n phase_line opens=11 closes=13

* gate drivers, the phase driver's own stages
Xclockn clk clkn vdd 0 invert
Xbottom1 clk window_n bottom1 vdd 0 sample_gate
Xtop1 track_n top1 vdd 0 track_gate
Xdumpgate1 clk amask1 dump1_n dump1 vdd 0 phase_end
Xbottom2 clk window_n bottom2 vdd 0 sample_gate
Xtop2 track_n top2 vdd 0 track_gate
Xdumpgate2 clk amask2 dump2_n dump2 vdd 0 phase_end
Xbottom3 clk window_n bottom3 vdd 0 sample_gate
Xtop3 track_n top3 vdd 0 track_gate
Xdumpgate3 clk amask3 dump3_n dump3 vdd 0 phase_end
Xbottom4 clk window_n bottom4 vdd 0 sample_gate
Xtop4 track_n top4 vdd 0 track_gate
Xdumpgate4 clk amask4 dump4_n dump4 vdd 0 phase_end
Xbottom5 clk window_n bottom5 vdd 0 sample_gate
Xtop5 track_n top5 vdd 0 track_gate
Xdumpgate5 clk amask5 dump5_n dump5 vdd 0 phase_end
Xbottom6 clk window_n bottom6 vdd 0 sample_gate
Xtop6 track_n top6 vdd 0 track_gate
Xdumpgate6 clk amask6 dump6_n dump6 vdd 0 phase_end
Xbottomy clk window_n bottomy vdd 0 sample_gate
Xtopy track_n topy vdd 0 track_gate
Xdumpgatey clkn cmask ydump_n dumpy vdd 0 phase_end

* one copy of every tap size, each into its own virtual ground
Xtapx1 inp inn sum1p sum1n vcmx bottom1 top1 dump1 vdd 0 tap_x1
Xtapx2 inp inn sum2p sum2n vcmx bottom2 top2 dump2 vdd 0 tap_x2
Xtapx3 inp inn sum3p sum3n vcmx bottom3 top3 dump3 vdd 0 tap_x3
Xtapx4 inp inn sum4p sum4n vcmx bottom4 top4 dump4 vdd 0 tap_x4
Xtapx5 inp inn sum5p sum5n vcmx bottom5 top5 dump5 vdd 0 tap_x5
Xtapx6 inp inn sum6p sum6n vcmx bottom6 top6 dump6 vdd 0 tap_x6
Xtapy0 inp inn sumyp sumyn vcmx bottomy topy dumpy vdd 0 tap_y0
Xground1p sum1p out1p vcmx virtual_ground
Xground1n sum1n out1n vcmx virtual_ground
Xground2p sum2p out2p vcmx virtual_ground
Xground2n sum2n out2n vcmx virtual_ground
Xground3p sum3p out3p vcmx virtual_ground
Xground3n sum3n out3n vcmx virtual_ground
Xground4p sum4p out4p vcmx virtual_ground
Xground4n sum4n out4n vcmx virtual_ground
Xground5p sum5p out5p vcmx virtual_ground
Xground5n sum5n out5n vcmx virtual_ground
Xground6p sum6p out6p vcmx virtual_ground
Xground6n sum6n out6n vcmx virtual_ground
Xgroundyp sumyp outyp vcmx virtual_ground
Xgroundyn sumyn outyn vcmx virtual_ground

* coupling branches A and C, fed like an integrator's output
* An integrator holds its output from the branch's sample to its dump, so the branches sample a held
* level of tone. They sample at the rising edge that starts slot 8 through the phase driver's retime
* and delay stages, and dump in slots 10 and 11.
Vbranchp branch_source_p 0 {common + tone/2}
Vbranchn branch_source_n 0 {common - tone/2}
Rbranchp branch_source_p branchp 100
Rbranchn branch_source_n branchn 100
Xbranchenable branch_enable_n phase_line opens=4 closes=8
Xbrancharm branch_arm phase_line opens=7 closes=10 low=0
Xbranchedge clk branch_arm branch_enable_n branchedge vdd 0 retime
Xbranchbottom branchedge branchbottom vdd 0 delay_short
Xbranchtop branchbottom branchtop vdd 0 track_release
Xbranchdump clk amask1 dump1_n branchdump vdd 0 phase_end
Xbrancha branchp branchn sumap suman leftap leftan rightap rightan vcmx branchbottom branchtop branchdump vdd 0 coupling
XAp rightap leftap cap_a
XAn rightan leftan cap_a
Xbranchc branchp branchn sumcp sumcn leftcp leftcn rightcp rightcn vcmx branchbottom branchtop branchdump vdd 0 coupling
XCp rightcp leftcp cap_c
XCn rightcn leftcn cap_c
Xgroundap sumap outap vcmx virtual_ground
Xgroundan suman outan vcmx virtual_ground
Xgroundcp sumcp outcp vcmx virtual_ground
Xgroundcn sumcn outcn vcmx virtual_ground

* reference charge of every capacitor: a 1 V step into a virtual ground
Vstep step 0 pwl(0 0 1n 0 1.1n 1)
Xref1 step ref1 cap_x1
Xref2 step ref2 cap_x2
Xref3 step ref3 cap_x3
Xref4 step ref4 cap_x4
Xref5 step ref5 cap_x5
Xref6 step ref6 cap_x6
Xrefy step refy cap_y0
Xgroundref1 ref1 outref1 0 virtual_ground
Xgroundref2 ref2 outref2 0 virtual_ground
Xgroundref3 ref3 outref3 0 virtual_ground
Xgroundref4 ref4 outref4 0 virtual_ground
Xgroundref5 ref5 outref5 0 virtual_ground
Xgroundref6 ref6 outref6 0 virtual_ground
Xgroundrefy refy outrefy 0 virtual_ground
Xrefa step refa cap_a
Xrefc step refc cap_c
Xgroundrefa refa outrefa 0 virtual_ground
Xgroundrefc refc outrefc 0 virtual_ground

.tran {period/50} {cycles*cycle + slot} uic
