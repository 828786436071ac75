v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {resume: rectifier leaving the data phase, storage 10 nF at 3.0 V and 1 mA, rails driven to vdd, dis falls} -700 -260 0 0 0.3 0.3 {}
C {rectifier.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l1 lab=ra}
C {devices/lab_pin.sym} -80 -10 0 0 {name=l2 lab=vout}
C {devices/lab_pin.sym} -80 10 0 0 {name=l3 lab=vctl}
C {devices/lab_pin.sym} -80 30 0 0 {name=l4 lab=dis}
C {devices/lab_pin.sym} 80 -30 0 1 {name=l5 lab=rb}
C {devices/lab_pin.sym} 80 -10 0 1 {name=l6 lab=node_gnd}
T {SOURCE floating across the rails, its common mode set by 1 MOhm, up from 0 V in 1 ns; dis high at 3.0 V until 20 ns, then low in 1 ns} -740 110 0 0 0.25 0.25 {}
C {devices/vsource.sym} -700 200 0 0 {name=VSRC value="PWL(0 0 1n \{polarity * vdd\})"}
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
C {devices/vsource.sym} -140 200 0 0 {name=VDIS value="PWL(0 3 20n 3 21n 0)"}
C {devices/lab_pin.sym} -140 170 0 0 {name=l15 lab=dis}
C {devices/lab_pin.sym} -140 230 0 0 {name=l16 lab=node_gnd}
T {PACKAGE to the off-chip storage, 0.1 Ohm and 1 nH on each of vout, vctl and gnd} -740 330 0 0 0.25 0.25 {}
C {devices/res.sym} -700 420 0 0 {name=RPV value=0.1}
C {devices/lab_pin.sym} -700 390 0 0 {name=l17 lab=vout}
C {devices/lab_pin.sym} -700 450 0 0 {name=l18 lab=pv}
C {devices/ind.sym} -560 420 0 0 {name=LPV value=1n}
C {devices/lab_pin.sym} -560 390 0 0 {name=l19 lab=pv}
C {devices/lab_pin.sym} -560 450 0 0 {name=l20 lab=sp}
C {devices/vsource.sym} -420 420 0 0 {name=VMC value=0}
C {devices/lab_pin.sym} -420 390 0 0 {name=l21 lab=sp}
C {devices/lab_pin.sym} -420 450 0 0 {name=l22 lab=pcs}
C {devices/ind.sym} -280 420 0 0 {name=LPC value=1n}
C {devices/lab_pin.sym} -280 390 0 0 {name=l23 lab=pcs}
C {devices/lab_pin.sym} -280 450 0 0 {name=l24 lab=pc}
C {devices/res.sym} -140 420 0 0 {name=RPC value=0.1}
C {devices/lab_pin.sym} -140 390 0 0 {name=l25 lab=pc}
C {devices/lab_pin.sym} -140 450 0 0 {name=l26 lab=vctl}
C {devices/res.sym} 0 420 0 0 {name=RPG value=0.1}
C {devices/lab_pin.sym} 0 390 0 0 {name=l27 lab=node_gnd}
C {devices/lab_pin.sym} 0 450 0 0 {name=l28 lab=pg}
C {devices/ind.sym} 140 420 0 0 {name=LPG value=1n}
C {devices/lab_pin.sym} 140 390 0 0 {name=l29 lab=pg}
C {devices/lab_pin.sym} 140 450 0 0 {name=l30 lab=0}
T {STORAGE AND LOAD} -740 550 0 0 0.25 0.25 {}
C {devices/vsource.sym} -700 640 0 0 {name=VMS value=0}
C {devices/lab_pin.sym} -700 610 0 0 {name=l31 lab=sp}
C {devices/lab_pin.sym} -700 670 0 0 {name=l32 lab=cs}
C {devices/capa.sym} -560 640 0 0 {name=CS value=10n}
C {devices/lab_pin.sym} -560 610 0 0 {name=l33 lab=cs}
C {devices/lab_pin.sym} -560 670 0 0 {name=l34 lab=0}
C {devices/vsource.sym} -420 640 0 0 {name=VML value=0}
C {devices/lab_pin.sym} -420 610 0 0 {name=l35 lab=sp}
C {devices/lab_pin.sym} -420 670 0 0 {name=l36 lab=ld}
C {devices/isource.sym} -280 640 0 0 {name=IL value=1m}
C {devices/lab_pin.sym} -280 610 0 0 {name=l37 lab=ld}
C {devices/lab_pin.sym} -280 670 0 0 {name=l38 lab=0}
C {devices/code_shown.sym} -700 800 0 0 {name=measure only_toplevel=false value="* the package's GHz mode rings step to step under trapezoidal integration
.option method=gear
* the filter node starts at vctl too, so that the operating point cannot settle it elsewhere
.ic v(sp)=3 v(ld)=3 v(cs)=3 v(vout)=3 v(pv)=3 v(vctl)=3 v(pc)=3 v(pcs)=3 v(x1.vcf)=3
.control
set num_threads=1
save v(cs) v(vout) v(x1.gpa) v(x1.gpb) v(x1.vcf)
* dis crosses half its swing at 20.5 ns; 3 us measured from there
tran 200p 3.0205e-06 0 200p
meas tran v_start find v(cs) at=2.05e-08
meas tran v_min min v(cs) from=2.05e-08 to=3.0205e-06
meas tran vcf_start find v(x1.vcf) at=2.05e-08
let drive_a = v(vout) - v(x1.gpa)
let drive_b = v(vout) - v(x1.gpb)
meas tran drive_a_max max drive_a from=2.05e-08 to=3.0205e-06
meas tran drive_b_max max drive_b from=2.05e-08 to=3.0205e-06
let drop_mv = 1e3 * (v_start - v_min)
let start_v = v_start
let vcf_start_v = vcf_start
let gate_a_v = drive_a_max
let gate_b_v = drive_b_max
print drop_mv start_v vcf_start_v gate_a_v gate_b_v
.endc"}
