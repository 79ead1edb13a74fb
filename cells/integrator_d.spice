* Integrator D

.subckt integrator_d sump sumn outp outn ibias vcmo vcmx cmfb1 cmfb2 reset vdd vss

* OA1, feedback from outp to sump
Xota sumn sump outp outn ibias vcmo cmfb1 cmfb2 vdd vss ota

* integrating array, top plates on the summing nodes
XDp sump outp cap_d
XDn sumn outn cap_d

* reset
* The outputs are shorted together while the summing nodes sit at vcmx, so D keeps vcmo - vcmx a side and no differential charge.
Xresetp sump vcmx reset vss switch_n w=0.6u l=0.5u
Xresetn sumn vcmx reset vss switch_n w=0.6u l=0.5u
Xshort outp outn reset vss switch_n w=12u l=0.6u

.ends integrator_d
