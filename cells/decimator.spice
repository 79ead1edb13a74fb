* Decimator top level

.subckt decimator vdd vss inp inn outp outn clk ibias fast en hold
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9
+ p10 p11 p12 p13 p14 p15 p16 p17 p18 p19
+ p20 p21 p22 p23 p24 p25 p26 p27 p28 p29
+ p30 p31 p32 p33 p34 p35 p36 p37 p38 p39
+ p40 p41 p42 p43 p44 p45 p46 p47 p48 p49
+ p50 p51 p52 p53 p54 p55 p56 p57 p58 p59

* bias and common modes
Xbias ibias fast en ibias1 ibias2 ibias3 vcmo vcmx vdd vss bias

* phases from the sequencer
Xdriver vdd vss clk en p0 p1 p2 p3 p4 p5
+ p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ p16 p17 p18 p19 p20 p21 p22 p23 p24 p25
+ p26 p27 p28 p29 p30 p31 p32 p33 p34 p35
+ p36 p37 p38 p39 p40 p41 p42 p43 p44 p45
+ p46 p47 p48 p49 p50 p51 p52 p53 p54 p55
+ p56 p57 p58 p59 bottom1a top1a bottom2a top2a bottom2b top2b
+ bottom3a top3a bottom3b top3b bottom4a top4a bottom4b top4b bottom5a top5a
+ bottom5b top5b bottom5c top5c bottom6a top6a bottom6b top6b bottom6c top6c
+ dump_single dump_pair_a dump_pair_b dump_triple_a dump_triple_b dump_triple_c ybottoma ytopa ydumpa ybottomb
+ ytopb ydumpb abottom atop adump cbottom ctop cdump shbottom shtrack shshort
+ shflip hold damp damplate clear reset1 reset2 cmfb1 cmfb2 phase_driver

* input networks
Xnetworkx inp inn sum1p sum1n vcmx bottom1a top1a bottom2a top2a
+ bottom2b top2b bottom3a top3a bottom3b top3b bottom4a top4a bottom4b top4b
+ bottom5a top5a bottom5b top5b bottom5c top5c bottom6a top6a bottom6b top6b
+ bottom6c top6c dump_single dump_pair_a dump_pair_b dump_triple_a dump_triple_b dump_triple_c vss network_x
Xnetworky inp inn sum2p sum2n vcmx ybottoma ytopa ydumpa ybottomb ytopb ydumpb vss network_y

* integrators
Xintegratord sum1p sum1n out1p out1n ibias1 vcmo vcmx cmfb1 cmfb2 reset1 vdd vss integrator_d
Xintegratorb sum2p sum2n out2p out2n ibias2 vcmo vcmx cmfb1 cmfb2 damp damplate clear reset2 vdd vss integrator_b

* coupling A, OA1 into OA2
Xcouplinga out1p out1n sum2p sum2n leftap leftan rightap rightan vcmx abottom atop adump vdd vss coupling
XAp rightap leftap cap_a
XAn rightan leftan cap_a

* coupling C, OA2 back into OA1
* Crossed at the summing nodes, so the loop around the two integrators is negative.
Xcouplingc out2p out2n sum1n sum1p leftcp leftcn rightcp rightcn vcmx cbottom ctop cdump vdd vss coupling
XCp rightcp leftcp cap_c
XCn rightcn leftcn cap_c

* output sample-and-hold
Xsamplehold out2p out2n outp outn ibias3 vcmo vcmx cmfb1 cmfb2 shtrack shbottom shflip shshort vdd vss sample_hold
.ends decimator
