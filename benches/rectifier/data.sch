v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {data: rectifier in the data phase, dis high, storage held at vdd, rails floating at mid-level with crail each, a 50 mV ternary pattern at 10 Mb/s} -700 -260 0 0 0.3 0.3 {}
C {rectifier.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l1 lab=ra}
C {devices/lab_pin.sym} -80 -10 0 0 {name=l2 lab=vout}
C {devices/lab_pin.sym} -80 10 0 0 {name=l3 lab=vctl}
C {devices/lab_pin.sym} -80 30 0 0 {name=l4 lab=dis}
C {devices/lab_pin.sym} 80 -30 0 1 {name=l5 lab=rb}
C {devices/lab_pin.sym} 80 -10 0 1 {name=l6 lab=node_gnd}
T {RAILS floating at the reference (mid-level) through crail each and 1 MOhm, the pattern differential across them} -740 110 0 0 0.25 0.25 {}
C {devices/vsource.sym} -700 200 0 0 {name=VSRC value="PWL(0 0 99n 0 100n 0 199n 0 200n 50m 299n 50m 300n 0 399n 0 400n -50m 499n -50m 500n 50m 599n 50m 600n 50m 699n 50m 700n -50m 799n -50m 800n -50m 899n -50m 900n 0) r=0"}
C {devices/lab_pin.sym} -700 170 0 0 {name=l7 lab=sa}
C {devices/lab_pin.sym} -700 230 0 0 {name=l8 lab=sb}
C {devices/vsource.sym} -560 200 0 0 {name=VMA value=0}
C {devices/lab_pin.sym} -560 170 0 0 {name=l9 lab=sa}
C {devices/lab_pin.sym} -560 230 0 0 {name=l10 lab=ra}
C {devices/vsource.sym} -420 200 0 0 {name=VMB value=0}
C {devices/lab_pin.sym} -420 170 0 0 {name=l11 lab=sb}
C {devices/lab_pin.sym} -420 230 0 0 {name=l12 lab=rb}
C {devices/res.sym} -280 200 0 0 {name=RCM value=1Meg}
C {devices/lab_pin.sym} -280 170 0 0 {name=l13 lab=sb}
C {devices/lab_pin.sym} -280 230 0 0 {name=l14 lab=0}
C {devices/capa.sym} -140 200 0 0 {name=CRA value=\{crail\}}
C {devices/lab_pin.sym} -140 170 0 0 {name=l15 lab=sa}
C {devices/lab_pin.sym} -140 230 0 0 {name=l16 lab=0}
C {devices/capa.sym} 0 200 0 0 {name=CRB value=\{crail\}}
C {devices/lab_pin.sym} 0 170 0 0 {name=l17 lab=sb}
C {devices/lab_pin.sym} 0 230 0 0 {name=l18 lab=0}
C {devices/vsource.sym} 140 200 0 0 {name=VDIS value=\{vdd\}}
C {devices/lab_pin.sym} 140 170 0 0 {name=l19 lab=dis}
C {devices/lab_pin.sym} 140 230 0 0 {name=l20 lab=node_gnd}
T {PACKAGE to the off-chip storage, 0.1 Ohm and 1 nH on each of vout, vctl and gnd} -740 330 0 0 0.25 0.25 {}
C {devices/res.sym} -700 420 0 0 {name=RPV value=0.1}
C {devices/lab_pin.sym} -700 390 0 0 {name=l21 lab=vout}
C {devices/lab_pin.sym} -700 450 0 0 {name=l22 lab=pv}
C {devices/ind.sym} -560 420 0 0 {name=LPV value=1n}
C {devices/lab_pin.sym} -560 390 0 0 {name=l23 lab=pv}
C {devices/lab_pin.sym} -560 450 0 0 {name=l24 lab=pvs}
C {devices/vsource.sym} -420 420 0 0 {name=VMV value=0}
C {devices/lab_pin.sym} -420 390 0 0 {name=l25 lab=sp}
C {devices/lab_pin.sym} -420 450 0 0 {name=l26 lab=pvs}
C {devices/vsource.sym} -280 420 0 0 {name=VMC value=0}
C {devices/lab_pin.sym} -280 390 0 0 {name=l27 lab=sp}
C {devices/lab_pin.sym} -280 450 0 0 {name=l28 lab=pcs}
C {devices/ind.sym} -140 420 0 0 {name=LPC value=1n}
C {devices/lab_pin.sym} -140 390 0 0 {name=l29 lab=pcs}
C {devices/lab_pin.sym} -140 450 0 0 {name=l30 lab=pc}
C {devices/res.sym} 0 420 0 0 {name=RPC value=0.1}
C {devices/lab_pin.sym} 0 390 0 0 {name=l31 lab=pc}
C {devices/lab_pin.sym} 0 450 0 0 {name=l32 lab=vctl}
C {devices/res.sym} 140 420 0 0 {name=RPG value=0.1}
C {devices/lab_pin.sym} 140 390 0 0 {name=l33 lab=node_gnd}
C {devices/lab_pin.sym} 140 450 0 0 {name=l34 lab=pg}
C {devices/ind.sym} 280 420 0 0 {name=LPG value=1n}
C {devices/lab_pin.sym} 280 390 0 0 {name=l35 lab=pg}
C {devices/lab_pin.sym} 280 450 0 0 {name=l36 lab=sg}
T {STORAGE held at vdd, floating with the node; node ground 10 pF to the reference} -740 550 0 0 0.25 0.25 {}
C {devices/vsource.sym} -700 640 0 0 {name=VST value=\{vdd\}}
C {devices/lab_pin.sym} -700 610 0 0 {name=l37 lab=sp}
C {devices/lab_pin.sym} -700 670 0 0 {name=l38 lab=sg}
C {devices/capa.sym} -560 640 0 0 {name=CG value=10p}
C {devices/lab_pin.sym} -560 610 0 0 {name=l39 lab=sg}
C {devices/lab_pin.sym} -560 670 0 0 {name=l40 lab=0}
C {devices/code_shown.sym} -700 800 0 0 {name=measure only_toplevel=false value="* the package's GHz mode rings step to step under trapezoidal integration
.option method=gear
* Every junction carries the simulator's gmin, 1 pS by default, which alone would read about 0.4 nA here at tt.
.option gmin=1e-15
.control
set num_threads=1
save v(ra) v(rb) v(node_gnd) i(vmv) i(vmc) i(vma) i(vmb) i(vdis)
* one pattern period of 9 bits to settle, 2 periods measured
tran 200p 2.7e-06 0 200p
let drawn = i(vmv) + i(vmc)
let inflow = i(vma) + i(vmb)
let common = (v(ra) + v(rb)) / 2
let above = common - v(node_gnd)
meas tran drawn_mean avg drawn from=9e-07 to=2.7e-06
meas tran vout_mean avg i(vmv) from=9e-07 to=2.7e-06
meas tran vctl_mean avg i(vmc) from=9e-07 to=2.7e-06
meas tran rail_mean avg inflow from=9e-07 to=2.7e-06
meas tran dis_mean avg i(vdis) from=9e-07 to=2.7e-06
meas tran above_mean avg above from=9e-07 to=2.7e-06
meas tran common_first avg common from=9e-07 to=1.8e-06
meas tran common_last avg common from=1.8e-06 to=2.7e-06
let leakage_ua = 1e6 * drawn_mean
let vout_ua = 1e6 * vout_mean
let vctl_ua = 1e6 * vctl_mean
let rail_ua = 1e6 * rail_mean
let dis_ua = -1e6 * dis_mean
let ground_mv = 1e3 * above_mean
let rail_droop_mv = 1e3 * (common_first - common_last)
print leakage_ua rail_droop_mv vout_ua vctl_ua rail_ua dis_ua ground_mv
.endc"}
