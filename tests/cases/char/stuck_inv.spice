* Stuck inverter for the characteriser tests: Y never leaves VPWR
.subckt stuck_inv A Y VPWR VGND VPB VNB
rup y vpwr 10k
cy y vgnd 5f
ca a vgnd 2f
.ends stuck_inv
