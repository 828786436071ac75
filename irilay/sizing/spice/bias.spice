** Bias reference of the two comparators, off while dis is high.

.subckt bias vctl gnd nbias dis

* REFERENCE BRANCH, about 1.6 uA at tt
XMS top dis vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0
XR1 top nbias gnd sky130_fd_pr__res_xhigh_po_0p35 L=200 mult=1
XMD nbias nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=4.2 L=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0

* OFF
XMO nbias dis gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0

.ends bias
