v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS switch fully on from vdd: |Vgs| = 3.1 V, |Vds| = 50 mV, Ron = Vds / Id} -400 -160 0 0 0.3 0.3 {}
C {sw_p_w300_fw25_l0p5.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 -20 0 0 {name=l1 lab=d}
C {devices/lab_pin.sym} -80 0 0 0 {name=l2 lab=g}
C {devices/lab_pin.sym} -80 20 0 0 {name=l3 lab=sub}
C {devices/lab_pin.sym} 80 -20 0 1 {name=l4 lab=s}
C {devices/lab_pin.sym} 80 0 0 1 {name=l5 lab=b}
C {devices/vsource.sym} -520 60 0 0 {name=VSUB value=0}
C {devices/lab_pin.sym} -520 30 0 0 {name=l6 lab=sub}
C {devices/gnd.sym} -520 90 0 0 {name=l7 lab=GND}
C {devices/vsource.sym} -400 60 0 0 {name=VD value="\{vdd-0.05\}"}
C {devices/lab_pin.sym} -400 30 0 0 {name=l8 lab=d}
C {devices/gnd.sym} -400 90 0 0 {name=l9 lab=GND}
C {devices/vsource.sym} -280 60 0 0 {name=VG value="\{vdd-3.1\}"}
C {devices/lab_pin.sym} -280 30 0 0 {name=l10 lab=g}
C {devices/gnd.sym} -280 90 0 0 {name=l11 lab=GND}
C {devices/vsource.sym} 280 60 0 0 {name=VS value=\{vdd\}}
C {devices/lab_pin.sym} 280 30 0 1 {name=l12 lab=s}
C {devices/gnd.sym} 280 90 0 0 {name=l13 lab=GND}
C {devices/vsource.sym} 400 60 0 0 {name=VB value=\{vdd\}}
C {devices/lab_pin.sym} 400 30 0 1 {name=l14 lab=b}
C {devices/gnd.sym} 400 90 0 0 {name=l15 lab=GND}
C {devices/code_shown.sym} -400 160 0 0 {name=measure only_toplevel=false value=".control
set num_threads=1
op
let ron_ohm = (v(s) - v(d)) / i(vd)
print ron_ohm
.endc"}
