OTA input offset
.include cells/ota.spice

.param fast=1
.param ib={fast > 0.5 ? 20u : 0.625u}
.param vcmx={0.25*vdd} vcmo_v={0.35*vdd}

* supplies, references and bias
Vdd vdd 0 {vdd}
Vcmx vcmx 0 {vcmx}
Vcmo vcmo 0 {vcmo_v}
Vcmfb1 c1 0 0
Vcmfb2 c2 0 {vdd}
Bib ib 0 i={ib}

* open loop, held at zero differential output by a unity feedback at DC
Xota inp inn outp outn ib vcmo c1 c2 vdd 0 ota
Berror error 0 v=v(outp)-v(outn)
Bp inp 0 v=v(vcmx)-0.5*v(error)
Bn inn 0 v=v(vcmx)+0.5*v(error)
Cp outp 0 0.9p
Cn outn 0 0.9p

* set the charge-defined CMFB node through a stiff servo
Bservo servo 0 v=v(xota.nbias)+10*(0.5*(v(outp)+v(outn))-v(vcmo))
Lservo servo xota.vcmfb 1e9

.nodeset v(outp)={0.35*vdd} v(outn)={0.35*vdd} v(xota.gcp)={0.37*vdd} v(xota.gcn)={0.37*vdd}
+ v(xota.fp)=0.14 v(xota.fn)=0.14 v(xota.vcmfb)={0.25*vdd}

.control
op
let offset = 1000*v(error)
let fold = 1000*(v(xota.fp)-v(xota.fn))
echo "fold_difference_mv = $&fold"
echo "offset_mv = $&offset"
.endc
.end
