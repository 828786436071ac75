v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS switch fully on: |Vgs| = 3.1 V, |Vds| = 50 mV, Ron = Vds / Id} -400 -160 0 0 0.3 0.3 {}
C {sw_n_w200_fw20_l0p5.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 -10 0 0 {name=l1 lab=d}
C {devices/lab_pin.sym} -80 10 0 0 {name=l2 lab=g}
C {devices/lab_pin.sym} 80 -10 0 1 {name=l3 lab=s}
C {devices/lab_pin.sym} 80 10 0 1 {name=l4 lab=b}
C {devices/vsource.sym} -400 60 0 0 {name=VD value=0.05}
C {devices/lab_pin.sym} -400 30 0 0 {name=l5 lab=d}
C {devices/gnd.sym} -400 90 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} -280 60 0 0 {name=VG value=3.1}
C {devices/lab_pin.sym} -280 30 0 0 {name=l7 lab=g}
C {devices/gnd.sym} -280 90 0 0 {name=l8 lab=GND}
C {devices/vsource.sym} 280 60 0 0 {name=VS value=0}
C {devices/lab_pin.sym} 280 30 0 1 {name=l9 lab=s}
C {devices/gnd.sym} 280 90 0 0 {name=l10 lab=GND}
C {devices/vsource.sym} 400 60 0 0 {name=VB value=0}
C {devices/lab_pin.sym} 400 30 0 1 {name=l11 lab=b}
C {devices/gnd.sym} 400 90 0 0 {name=l12 lab=GND}
C {devices/code_shown.sym} -400 160 0 0 {name=measure only_toplevel=false value=".control
set num_threads=1
op
let ron_ohm = (v(d) - v(s)) / -i(vd)
print ron_ohm
.endc"}
