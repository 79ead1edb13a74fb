* Decimator top level

.subckt decimator vdd vss inp inn outp outn clk ibias fast hold
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9
+ p10 p11 p12 p13 p14 p15 p16 p17 p18 p19
+ p20 p21 p22 p23 p24 p25 p26 p27 p28 p29
+ p30 p31 p32 p33 p34 p35 p36 p37 p38 p39
+ p40 p41 p42 p43 p44 p45 p46 p47 p48 p49
+ p50 p51 p52 p53 p54 p55 p56 p57 p58 p59 awake

* Power the bias and the phase driver's clock from the sequencer's awake line, not from the pin en
* awake falls with en, except inside a hold pulse, where it waits until half a period after the fall of hold,
* so that the sample-and-hold keeps its bias until the next stage has taken the sample.
Xbias ibias fast awake ibias1 ibias2 ibias3 vcmo vcmx vdd vss bias

* phases from the sequencer
Xdriver vdd vss clk awake p0 p1 p2 p3 p4 p5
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
+ bottom6c top6c dump_single dump_pair_a dump_pair_b dump_triple_a dump_triple_b dump_triple_c vdd vss network_x
Xnetworky inp inn sum2p sum2n vcmx ybottoma ytopa ydumpa ybottomb ytopb ydumpb vdd vss network_y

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
* estimated bus wiring
* Each bus is taken as long as a trunk of the drawn integrator D and carries what its extraction gives
* there: 43 fF to vss and 64 fF across a summing-node pair, 78 fF and 60 fF an output pair.
* network X's 13 tap copies and branch C into OA1
Cbus_sum1p sum1p vss 43f
Cbus_sum1n sum1n vss 43f
Cbus_sum1 sum1p sum1n 64f
* OA1 to branch A
Cbus_out1p out1p vss 78f
Cbus_out1n out1n vss 78f
Cbus_out1 out1p out1n 60f
* Y taps and branch A into OA2
Cbus_sum2p sum2p vss 43f
Cbus_sum2n sum2n vss 43f
Cbus_sum2 sum2p sum2n 64f
* OA2 to branch C, FB and the sample-and-hold
Cbus_out2p out2p vss 78f
Cbus_out2n out2n vss 78f
Cbus_out2 out2p out2n 60f
* sample-and-hold to the output pins
Cbus_outp outp vss 78f
Cbus_outn outn vss 78f
Cbus_out outp outn 60f

* bias lines and references, as ibias in the drawn integrator
Cbus_ibias2 ibias2 vss 99f
Cbus_ibias3 ibias3 vss 99f
Cbus_vcmx vcmx vss 99f
Cbus_vcmo vcmo vss 99f

* phase lines, 12 fF each like the common-mode phase lines across the drawn integrator
Cwire_bottom1a bottom1a vss 12f
Cwire_top1a top1a vss 12f
Cwire_bottom2a bottom2a vss 12f
Cwire_top2a top2a vss 12f
Cwire_bottom2b bottom2b vss 12f
Cwire_top2b top2b vss 12f
Cwire_bottom3a bottom3a vss 12f
Cwire_top3a top3a vss 12f
Cwire_bottom3b bottom3b vss 12f
Cwire_top3b top3b vss 12f
Cwire_bottom4a bottom4a vss 12f
Cwire_top4a top4a vss 12f
Cwire_bottom4b bottom4b vss 12f
Cwire_top4b top4b vss 12f
Cwire_bottom5a bottom5a vss 12f
Cwire_top5a top5a vss 12f
Cwire_bottom5b bottom5b vss 12f
Cwire_top5b top5b vss 12f
Cwire_bottom5c bottom5c vss 12f
Cwire_top5c top5c vss 12f
Cwire_bottom6a bottom6a vss 12f
Cwire_top6a top6a vss 12f
Cwire_bottom6b bottom6b vss 12f
Cwire_top6b top6b vss 12f
Cwire_bottom6c bottom6c vss 12f
Cwire_top6c top6c vss 12f
Cwire_dump_single dump_single vss 12f
Cwire_dump_pair_a dump_pair_a vss 12f
Cwire_dump_pair_b dump_pair_b vss 12f
Cwire_dump_triple_a dump_triple_a vss 12f
Cwire_dump_triple_b dump_triple_b vss 12f
Cwire_dump_triple_c dump_triple_c vss 12f
Cwire_ybottoma ybottoma vss 12f
Cwire_ytopa ytopa vss 12f
Cwire_ydumpa ydumpa vss 12f
Cwire_ybottomb ybottomb vss 12f
Cwire_ytopb ytopb vss 12f
Cwire_ydumpb ydumpb vss 12f
Cwire_abottom abottom vss 12f
Cwire_atop atop vss 12f
Cwire_adump adump vss 12f
Cwire_cbottom cbottom vss 12f
Cwire_ctop ctop vss 12f
Cwire_cdump cdump vss 12f
Cwire_shbottom shbottom vss 12f
Cwire_shtrack shtrack vss 12f
Cwire_shshort shshort vss 12f
Cwire_shflip shflip vss 12f
Cwire_damp damp vss 12f
Cwire_damplate damplate vss 12f
Cwire_clear clear vss 12f
Cwire_reset1 reset1 vss 12f
Cwire_reset2 reset2 vss 12f
Cwire_cmfb1 cmfb1 vss 12f
Cwire_cmfb2 cmfb2 vss 12f
.ends decimator
