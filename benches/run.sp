Decimator enable, step and power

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
.param step_time={enable_time + 156*period + 0.5*period}
.param arm_time={enable_time + 278*period}
.param disable_phase=0.17
.param stop_time={arm_time + 34*period}
.param common={0.35*vdd}
.param half_scale=0.15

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
Venable enable_ramp 0 pwl(0 0 {enable_time} 0 {enable_time + 100p} {vdd})
Benable enable_source 0 v = v(enable_ramp)*(1 - v(stop_level))
Renable enable_source en 50

* take en low inside a hold pulse
* Once armed, the bench drops en disable_phase periods after the next rise of hold, which is where a power-down
* can cut the held sample short. The bridges and the flop add about 80 ps to the delay.
Varm arm 0 pwl(0 0 {arm_time} 0 {arm_time + 100p} 1)
atrigger [arm hold] [arm_d hold_d] trigger_in
.model trigger_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p)
ahold_late hold_d hold_late disable_delay
.model disable_delay d_buffer(rise_delay={disable_phase*period} fall_delay=10p)
astop arm_d hold_late NULL NULL stop NULL stop_flop
.model stop_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
astop_level [stop] [stop_level] stop_out
.model stop_out dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)

* input through the source impedance, +150 mV then -150 mV
Vinp source_p 0 pwl(0 {common + half_scale/2} {step_time} {common + half_scale/2} {step_time + 100p} {common - half_scale/2})
Vinn source_n 0 pwl(0 {common - half_scale/2} {step_time} {common - half_scale/2} {step_time + 100p} {common + half_scale/2})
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

* reference errors, from the release of OA1 and from the 20th output period until en falls
.param release_time={enable_time + 20*period}
.param late_time={enable_time + 60*period}
Bvcmx_error vcmx_error 0 v = abs(v(xdut.vcmx) - {0.25*vdd})
Bvcmo_error vcmo_error 0 v = abs(v(xdut.vcmo) - {0.35*vdd})

.save en hold loadp loadn bottomp bottomn vdd i(Vdd) vcmx_error vcmo_error
* Start from zero without an operating point: before the sequencer's first event every phase line
* sits at 0 V, which closes every switch at once, and that operating point does not converge at the slow corner.
.tran {period/20} {stop_time} uic
* supply current while running, and late in power-down after the run, in either range
.meas tran supply_off avg i(Vdd) from={arm_time + 24*period} to={stop_time}
.meas tran supply_on avg i(Vdd) from={enable_time + 96*period} to={enable_time + 156*period}
.meas tran pd_current_na param='-supply_off*1e9'
.meas tran power_uw param='-supply_on*vdd*1e6'
.meas tran vcmx_worst max v(vcmx_error) from={release_time} to={arm_time}
.meas tran vcmo_worst max v(vcmo_error) from={release_time} to={arm_time}
.meas tran vcmx_error_mv param='vcmx_worst*1e3'
.meas tran vcmo_error_mv param='vcmo_worst*1e3'
.meas tran reference_error_mv param='500*(vcmx_worst + vcmo_worst + abs(vcmx_worst - vcmo_worst))'
.meas tran vcmx_late max v(vcmx_error) from={late_time} to={arm_time}
.meas tran vcmo_late max v(vcmo_error) from={late_time} to={arm_time}
.meas tran reference_error_late_mv param='500*(vcmx_late + vcmo_late + abs(vcmx_late - vcmo_late))'

.control
run
rusage
wrdata run.txt en hold v(loadp)-v(bottomp) v(loadn)-v(bottomn)
* Leave before ngspice runs the .tran card a second time after this block.
quit
.endc
.end
