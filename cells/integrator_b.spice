* Integrator B with damping

.subckt integrator_b sump sumn outp outn ibias vcmo vcmx cmfb1 cmfb2 damp damplate clear reset vdd vss

* OA2, feedback from outp to sump
Xota sumn sump outp outn ibias vcmo cmfb1 cmfb2 vdd vss ota

* integrating array
XBp sump outp cap_b
XBn sumn outn cap_b

* damping capacitor FB, across B in phase B
XFBp dampsump dampoutp cap_fb
XFBn dampsumn dampoutn cap_fb
Xdampsump dampsump sump damp vss switch_n w=4u l=0.5u
Xdampsumn dampsumn sumn damp vss switch_n w=4u l=0.5u
* The output side opens after the summing-node side, so its signal-dependent charge stays on FB.
Xdampoutp dampoutp outp damplate vss switch_n w=12u l=0.6u
Xdampoutn dampoutn outn damplate vss switch_n w=12u l=0.6u

* clear FB to the common modes, so it holds no differential charge
Xclearsump dampsump vcmx clear vss switch_n w=1.2u l=0.5u
Xclearsumn dampsumn vcmx clear vss switch_n w=1.2u l=0.5u
Xclearoutp dampoutp vcmo clear vss switch_n w=1.2u l=0.5u
Xclearoutn dampoutn vcmo clear vss switch_n w=1.2u l=0.5u

* reset
Xresetp sump vcmx reset vss switch_n w=0.6u l=0.5u
Xresetn sumn vcmx reset vss switch_n w=0.6u l=0.5u
Xshort outp outn reset vss switch_n w=12u l=0.6u

* estimated wiring
* Summing nodes and outputs as extracted in the drawn integrator D, the same OTA and array size: 42 fF to
* vss and 64 fF across a summing-node pair, 77 fF and 60 fF an output pair.
Cwire_sump sump vss 42f
Cwire_sumn sumn vss 42f
Cwire_sum sump sumn 64f
Cwire_outp outp vss 77f
Cwire_outn outn vss 77f
Cwire_out outp outn 60f
Cwire_dampsump dampsump vss 5f
Cwire_dampsumn dampsumn vss 5f
Cwire_dampoutp dampoutp vss 5f
Cwire_dampoutn dampoutn vss 5f
Xwiring xota.fp xota.fn xota.gcp xota.gcn xota.cp xota.cn xota.tail xota.nbias xota.vcmfb xota.rep xota.ync
+ xota.pcas xota.ncas xota.sp_top xota.sn_top xota.sp_bot xota.sn_bot xota.bdp xota.bdn xota.btp xota.btn
+ xota.cmfb2_slow vss ota_wiring
.ends integrator_b
