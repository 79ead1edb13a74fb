Tap charge gain

* Bench parameters, overridden by the corner and the row
* tone is the differential peak of the input sine and of the branches' held level.
.param fast=1
.param tone=0.15

.include benches/tap_circuit.spice

.control
save out1p out1n out2p out2n out3p out3n out4p out4n out5p out5n out6p out6n outyp outyn outap outan outcp outcn
save outref1 outref2 outref3 outref4 outref5 outref6 outrefy outrefa outrefc
echo sampling a sine at the alias frequency with every tap size and both coupling branches
run
rusage
wrdata tap.txt out1p out1n out2p out2n out3p out3n out4p out4n out5p out5n out6p out6n outyp outyn
+ outap outan outcp outcn outref1 outref2 outref3 outref4 outref5 outref6 outrefy outrefa outrefc
quit
.endc
.end
