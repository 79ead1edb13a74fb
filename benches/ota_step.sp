OTA step response in the OA2 integrating network
.include cells/ota.spice
.include cells/ota_wiring.spice

.param vcmx={0.25*vdd} vcmo_v={0.35*vdd}
.param cf=2.13p csum=0.67p cload=0.92p
* trunk and bus wiring per side, as extracted in the drawn integrator D
.param sum_wire=340f out_wire=400f
.param vstep={0.15*cf/csum}
.options method=gear reltol=1e-4

* supplies and references
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcmx vcmx 0 {vcmx}
Vcmo vcmo 0 {vcmo_v}
Vcmfb1 c1 0 0
Vcmfb2 c2 0 {vdd}
Iib ib 0 25u

Xota inp inn outp outn ib vcmo c1 c2 vdd vss ota
Xwiring xota.fp xota.fn xota.gcp xota.gcn xota.cp xota.cn xota.tail xota.nbias xota.vcmfb xota.rep xota.ync
+ xota.pcas xota.ncas xota.sp_top xota.sn_top xota.sp_bot xota.sn_bot xota.bdp xota.bdn xota.btp xota.btn
+ xota.cmfb2_slow vss ota_wiring

* integrator, the input capacitors carry the charge step
Cfp outp inn {cf}
Cfn outn inp {cf}
Csp inn sp {csum}
Csn inp sn {csum}
Vsp sp 0 pulse({vcmx} {vcmx-vstep} 1n 500p 500p 1 2)
Vsn sn 0 pulse({vcmx} {vcmx+vstep} 1n 500p 500p 1 2)
Clp outp vcmx {cload + out_wire}
Cln outn vcmx {cload + out_wire}
Cwsp inn vcmx {sum_wire}
Cwsn inp vcmx {sum_wire}

* summing-node DC paths, open over the step
Rdp outp dp 100meg
Vdp inn dp {vcmx-vcmo_v}
Rdn outn dn 100meg
Vdn inp dn {vcmx-vcmo_v}

* set the charge-defined CMFB node at DC only, through a huge inductor
Bsv sv 0 v=v(xota.nbias)+10*(0.5*(v(outp)+v(outn))-v(vcmo))
Lsv sv xota.vcmfb 1e9
.nodeset v(outp)={0.35*vdd} v(outn)={0.35*vdd} v(xota.gcp)={0.37*vdd} v(xota.gcn)={0.37*vdd} v(xota.fp)=0.14 v(xota.fn)=0.14
+ v(inp)={0.25*vdd} v(inn)={0.25*vdd} v(xota.vcmfb)={0.25*vdd} v(ib)={0.6*vdd}

.control
set noaskquit
save outp outn vdd#branch

* supply current in both ranges
foreach ib 25u 0.625u
  alter @iib[dc] = $ib
  op
  let isup = -1e6*i(vdd)
  if $ib = 25u
    echo "supply_burst_ua = $&isup"
  else
    echo "supply_monitor_ua = $&isup"
  end
end
alter @iib[dc] = 25u

* step response in the burst range
echo stepping the output by 0.3 V
tran 5p 40n
let vd = v(outp)-v(outn)
let vfinal = vd[length(vd)-1]
let vstart = vd[0]
let err = abs(vd-vfinal)
let slope = deriv(vd)/1e6
meas tran slew_max max slope from=1.5n to=20n
let t1 = -1
let t2 = -1
meas tran t1 when err=0.009 fall=last
meas tran t2 when err=0.0009 fall=last
let swing = vfinal-vstart
echo "output_step_v = $&swing"
if t1 > 0 & t2 > t1
  let tau = (t2-t1)/ln(10)*1e9
  let t_settle = (t2-1n)*1e9
  echo "tau_ns = $&tau"
  echo "settle_0p3pct_ns = $&t_settle"
else
  echo "tau_ns = failed"
end
let sr = abs(slew_max)
echo "slew_v_per_us = $&sr"
rusage time
.endc
.end
