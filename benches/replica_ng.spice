* Replica's ng against the reference's, both on the reference's pg
.include ../cells/bias.spice
.include ../cells/replica.spice
vsupply vdd 0 {vdd}
vground vss 0 0
xbias vdd vss nbias pcasc pfc pg bias
xreplica vdd vss pg ng_copy replica

.control
op
let iref_ua = (v(vdd) - v(xbias.sref))/34k*1e6
print iref_ua
if (iref_ua gt 1.1) and (iref_ua lt 3.3)
  let ng_offset_mv = (v(ng_copy) - v(xbias.ng))*1e3
  print ng_offset_mv
else
  echo "reference out of range: no figure printed"
end
.endc
.end
