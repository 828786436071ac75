v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fast_hold: vdd from 0 to 3.3 V in 1 us, then held for 20 us, 50 fF on rst_n} -400 -260 0 0 0.3 0.3 {}
C {por.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 -10 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 80 -10 0 1 {name=l2 lab=0}
C {devices/lab_pin.sym} 80 10 0 1 {name=l3 lab=rst_n}
T {SUPPLY, a 10 nF storage charged from 3.3 V DC} -400 110 0 0 0.25 0.25 {}
C {devices/vsource.sym} -400 200 0 0 {name=VDD value="PWL(0 0 1u 3.3 21u 3.3)"}
C {devices/lab_pin.sym} -400 170 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} -400 230 0 0 {name=l11 lab=0}
T {LOAD, the digital core's reset input} -200 110 0 0 0.25 0.25 {}
C {devices/capa.sym} -200 200 0 0 {name=CL value=50f}
C {devices/lab_pin.sym} -200 170 0 0 {name=l12 lab=rst_n}
C {devices/lab_pin.sym} -200 230 0 0 {name=l13 lab=0}
C {devices/code_shown.sym} -400 350 0 0 {name=measure only_toplevel=false value=".control
set num_threads=1
* from 0 V with uic, as the ramp bench
save v(vdd) v(rst_n)
tran 5n 21u 0 5n uic
* rst_n 0.1 V over half of vdd, as the ramp bench reads the release
let half = v(rst_n) - 0.5 * v(vdd) - 0.1
* a release that is never found keeps 100 us, which fails the row
let t_release = 100e-6
meas tran t_2v85 when v(vdd)=2.85 rise=1
meas tran t_release when half=0 rise=1
let release_delay_us = 1e6 * (t_release - t_2v85)
print release_delay_us
.endc"}
