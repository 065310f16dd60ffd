* Unstable inverter for the characteriser tests: a source on Y that runs
* away once A rises, so that the transient fails
.subckt unstable_inv A Y VPWR VGND VPB VNB
rup y vpwr 10k
cy y vgnd 5f
ca a vgnd 2f
brun y vgnd i=v(a) > 0.9 ? exp(1e3 * v(y)) : 0
.ends unstable_inv
