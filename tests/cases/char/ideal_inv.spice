* Ideal inverter for the characteriser tests: switches at VDD/2 through
* 20 kOhm up and 10 kOhm down, 5 fF on Y, 2 fF on A and 1 GOhm across
* the rails
.subckt ideal_inv A Y VPWR VGND VPB VNB
sup y vpwr vgnd a swup
sdown y vgnd a vgnd swdown
cy y vgnd 5f
ca a vgnd 2f
rleak vpwr vgnd 1g
.model swup sw vt=-0.9 vh=0.001 ron=20k roff=1e15
.model swdown sw vt=0.9 vh=0.001 ron=10k roff=1e15
.ends ideal_inv
