Decimator alias rejection, burst range

.include cells/capacitors.spice
.include cells/tap.spice
.include cells/network_x.spice
.include cells/network_y.spice
.include cells/coupling.spice
.include cells/ota_wiring.spice
.include cells/integrator_b.spice
.include cells/sample_hold.spice
.include cells/decimator.spice
.include benches/next_stage.spice

* KLU for this large matrix only: it leaves the held samples as they are and saves about 4 % of the CPU time,
* while it slowed the small switched-capacitor benches many times over
.options klu

.param fast=1
.param period={fast > 0.5 ? 24.692n : 868.056n}
.param enable_time={4*period}
.param stop_time={enable_time + 399*period}
.param output_rate={1/(3*period)}
.param alias_frequency={output_rate*(1 + 1/64)}
.param inband_frequency={output_rate/32}
.param common={0.35*vdd}
.param tone=0.15

* supply and clock
Vdd vdd 0 {vdd}
Vclock clock_source 0 pulse(0 {vdd} 0 100p 100p {period/2 - 100p} {period})
Rclock clock_source clk 50

* mark every rising clock edge
* The clock source loses the breakpoint at the end of its rise at some edges, the same ones at
* every corner, and the solver then crosses the whole edge in one step, on which Newton can
* diverge. This source adds breakpoints 30 ps and 70 ps into every rise.
Vguard guard 0 pulse(0 1 30p 40p 40p {period/2} {period})
Rguard guard 0 1meg

* bias current, range and enable
Vbench bench_supply 0 {vdd}
Ibias bench_supply ibias 10u
Rbias bench_supply ibias 10meg
Vfast range_source 0 {fast*vdd}
Rfast range_source fast 50
Venable enable_source 0 pwl(0 0 {enable_time} 0 {enable_time + 100p} {vdd})
Renable enable_source en 50

* input through the source impedance: a tone that aliases to F_s/64 and an in-band tone at F_s/32
Valiasp source_p middle_p sin(0 {tone/2} {alias_frequency} 0 0 20)
Vinbandp middle_p 0 sin({common} {tone/2} {inband_frequency} 0 0 70)
Valiasn source_n middle_n sin(0 {-tone/2} {alias_frequency} 0 0 20)
Vinbandn middle_n 0 sin({common} {-tone/2} {inband_frequency} 0 0 70)
Rsourcep source_p inp 200
Rsourcen source_n inn 200
Csourcep inp 0 5p
Csourcen inn 0 5p

* sequencer, co-simulated in Icarus: two 32-bit ports, high word first
aclockin [clk en fast] [clock_d enable_d range_d] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
asequencer [clock_d enable_d range_d] [
+ d63 d62 d61 d60 d59 d58 d57 d56 d55 d54 d53 d52 d51 d50 d49 d48
+ d47 d46 d45 d44 d43 d42 d41 d40 d39 d38 d37 d36 d35 d34 d33 d32
+ d31 d30 d29 d28 d27 d26 d25 d24 d23 d22 d21 d20 d19 d18 d17 d16
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ ] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq.vvp"] delay=1n
aphases [
+ d63 d62 d61 d60 d59 d58 d57 d56 d55 d54 d53 d52 d51 d50 d49 d48
+ d47 d46 d45 d44 d43 d42 d41 d40 d39 d38 d37 d36 d35 d34 d33 d32
+ d31 d30 d29 d28 d27 d26 d25 d24 d23 d22 d21 d20 d19 d18 d17 d16
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ ] [
+ unused3 unused2 unused1 awake p59 p58 p57 p56 p55 p54 p53 p52 p51 p50 p49 p48
+ p47 p46 p45 p44 p43 p42 p41 p40 p39 p38 p37 p36 p35 p34 p33 p32
+ p31 p30 p29 p28 p27 p26 p25 p24 p23 p22 p21 p20 p19 p18 p17 p16
+ p15 p14 p13 p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0
+ ] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

Xdut vdd 0 inp inn outp outn clk ibias fast hold
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ p16 p17 p18 p19 p20 p21 p22 p23 p24 p25 p26 p27 p28 p29 p30 p31
+ p32 p33 p34 p35 p36 p37 p38 p39 p40 p41 p42 p43 p44 p45 p46 p47
+ p48 p49 p50 p51 p52 p53 p54 p55 p56 p57 p58 p59 awake decimator

* next stage, sampling on its bottom plates
Vnext next_common 0 {common}
Xnext outp outn hold loadp loadn bottomp bottomn next_common next_stage period={period}

.save en hold loadp loadn bottomp bottomn
* Start from zero without an operating point: before the sequencer's first event every phase line
* sits at 0 V, which closes every switch at once, and that operating point does not converge at the slow corner.
.tran {period/20} {stop_time} uic

.control
run
rusage
wrdata alias.txt en hold v(loadp)-v(bottomp) v(loadn)-v(bottomn)
* Leave before ngspice runs the .tran card a second time after this block.
quit
.endc
.end
