* Next stage of the transient benches

* 0.5 pF a side, sampling on its bottom plates while hold is high
* The plates connect 1 ns after hold rises. The bottom plates open at the fall of hold and the top plates
* 0.5 ns later, so the top switches' channel charge cannot change the sampled charge, and both plates reset
* half a period after the fall. The sample is the voltage across each capacitor.
.subckt next_stage outp outn hold loadp loadn bottomp bottomn common period=24.692n
ahold [hold] [hold_d] next_in
atop hold_d top_d top_delay
abottom hold_d bottom_d bottom_delay
areset hold_d reset_d reset_delay
adrive [top_d bottom_d reset_d] [top bottom reset] next_out
Xtopp outp loadp top 0 switch_n w=4u l=0.5u
Xtopn outn loadn top 0 switch_n w=4u l=0.5u
Xbottomp bottomp 0 bottom 0 switch_n w=4u l=0.13u
Xbottomn bottomn 0 bottom 0 switch_n w=4u l=0.13u
Xresetp loadp common reset 0 switch_n w=2u l=0.5u
Xresetn loadn common reset 0 switch_n w=2u l=0.5u
Xclearp bottomp 0 reset 0 switch_n w=2u l=0.13u
Xclearn bottomn 0 reset 0 switch_n w=2u l=0.13u
XCloadp loadp bottomp cap_cmim w=18.2u l=18.2u
XCloadn loadn bottomn cap_cmim w=18.2u l=18.2u
.model top_delay d_buffer(rise_delay=1n fall_delay=0.5n)
.model bottom_delay d_buffer(rise_delay=1n fall_delay=10p)
.model reset_delay d_inverter(rise_delay={period/2} fall_delay=10p)
.model next_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model next_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.ends next_stage
