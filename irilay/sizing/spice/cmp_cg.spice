** Common-gate comparator with slope feed-forward, and the gate driver of one high-side PMOS switch.

.subckt cmp_cg rail vout gp vctl gnd nbias

* INPUT PAIR
* MP2 sits in its own well on rail, so the pair stays matched whichever side is higher
XMP1 ng ng vout vout sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0
* reference sink
XMN1 ng nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=4.2 L=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0
XMP2 m2 ng rail rail sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0

* INPUT CURRENT MIRROR, self-cascoded
XMND m2 m2 nd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0
XMNDB nd m2 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0
XMNM co m2 nm gnd sky130_fd_pr__nfet_g5v0d10v5 W=1.87 L=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0
XMNMB nm m2 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=1.87 L=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0

* VCTL BIAS LINES
* the comparator's bias mirror output, which the planted fault narrows to a tenth
XMNR r2 nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=4.2 L=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0
XMR1 r1 r1 vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0
XMR2 r2 r2 r1 vctl sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0
* keeps the input mirror biased while rail is below vout, so turn-on starts from a live node
XMPA m2 r1 vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0

* DECISION NODE
* XMNM balances XMPU plus the standing current of XMPG at rail = vout; its width sets the static offset
XMPU cp r1 vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0
XMPC co r2 cp vctl sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0

* SLOPE FEED-FORWARD
* A falling rail draws current from f through XCF, which XMPG copies twelve-fold onto the decision node as
* an early turn-off. A rising rail can only starve XMPF, and XMPK takes the rest, so turn-on moves by a
* bounded amount and f recovers within a nanosecond.
XCF rail f sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XMPF f f vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0
XMPK gnd r2 f vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0
XMPG cp f vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0

* OFF WITHOUT BIAS
* conducts only while rail is well below vctl, so it holds the switch off in the data phase and adds
* nothing near the crossing
XMW co rail vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0

* GAIN STAGE
XMP3 x1 co vctl vctl sky130_fd_pr__pfet_g5v0d10v5 W=0.6 L=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0
XMN3 x1 co gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=0.8 L=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0

* GATE DRIVER, skewed towards a fast turn-off
XMP4 x2 x1 vout vout sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0
XMN4 x2 x1 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0
XMP5 x3 x2 vout vout sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0
XMN5 x3 x2 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0
XMP6 gp x3 vout vout sky130_fd_pr__pfet_g5v0d10v5 W=64 L=0.5 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0
XMN6 gp x3 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 W=24 L=0.5 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.14 / W' nrs='0.14 / W' sa=0 sb=0 sd=0

.ends cmp_cg
