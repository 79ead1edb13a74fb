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
* estimated wiring
* The summing-node trunks are scaled from the drawn integrator by capacitor area (0.6 against 1.5 pF).
* The outputs leave the block on the top level's bus.
Cwire_sum_p sum_p vss 17f
Cwire_sum_n sum_n vss 17f
Cwire_sum sum_p sum_n 26f
Cwire_left_p left_p vss 10f
Cwire_left_n left_n vss 10f
Xwiring xamp.fp xamp.fn xamp.gcp xamp.gcn xamp.cp xamp.cn xamp.tail xamp.nbias xamp.vcmfb xamp.rep xamp.ync
+ xamp.pcas xamp.ncas xamp.sp_top xamp.sn_top xamp.sp_bot xamp.sn_bot xamp.bdp xamp.bdn xamp.btp xamp.btn
+ xamp.cmfb2_slow vss ota_wiring
.ends sample_hold
