* Flip-around sample-and-hold
.subckt sample_hold inp inn outp outn ibias vcmo vcmx cmfb1 cmfb2 track bottom flip short vdd vss
Xamp sum_p sum_n outp outn ibias vcmo cmfb1 cmfb2 vdd vss ota

* sampling capacitors, 0.6 pF, top plates on the summing nodes
Xcsh_p sum_n left_p cap_cmim w=20u l=20u
Xcsh_n sum_p left_n cap_cmim w=20u l=20u

* input tracking
Xs_track_p inp left_p track vss switch_n w=10u l=0.5u
Xs_track_n inn left_n track vss switch_n w=10u l=0.5u

* bottom-plate sampling
Xs_bottom_p sum_p vcmx bottom vss switch_n w=1.04u l=0.13u
Xs_bottom_n sum_n vcmx bottom vss switch_n w=1.04u l=0.13u

* park the outputs at their common mode while the flip is open
* The summing nodes float from the sampling edge until the flip closes, so the short holds the OTA instead of a loop.
Xs_short outp outn short vss switch_n w=4u l=0.5u

* flip the sampling capacitors around the amplifier
Xs_flip_p outp left_p flip vss switch_n w=10u l=0.5u
Xs_flip_n outn left_n flip vss switch_n w=10u l=0.5u
.ends sample_hold
