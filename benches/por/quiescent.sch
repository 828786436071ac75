v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quiescent: vdd up to vdd in 10 us, current drawn once settled} -400 -260 0 0 0.3 0.3 {}
C {por.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 -10 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 80 -10 0 1 {name=l2 lab=0}
C {devices/lab_pin.sym} 80 10 0 1 {name=l3 lab=rst_n}
T {SUPPLY, the storage node} -400 110 0 0 0.25 0.25 {}
C {devices/vsource.sym} -400 200 0 0 {name=VDD value="PWL(0 0 10u \{vdd\})"}
C {devices/lab_pin.sym} -400 170 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} -400 230 0 0 {name=l11 lab=0}
T {LOAD, the digital core's reset input} -200 110 0 0 0.25 0.25 {}
C {devices/capa.sym} -200 200 0 0 {name=CL value=50f}
C {devices/lab_pin.sym} -200 170 0 0 {name=l12 lab=rst_n}
C {devices/lab_pin.sym} -200 230 0 0 {name=l13 lab=0}
C {devices/code_shown.sym} -400 350 0 0 {name=measure only_toplevel=false value="* at the corner's vdd; 3.3 V when run by hand
.param vdd=3.3
.control
set num_threads=1
* every run starts from 0 V with uic: an operating point at 0 V can settle the kit's res_xhigh_po string
* on a state with kilovolts across its segments (seen in one mismatch sample)
save v(vdd) v(rst_n) i(vdd)
tran 10n 60u 0 100n uic
meas tran i_mean avg i(vdd) from=50u to=60u
meas tran rst_end find v(rst_n) at=60u
* the source's current flows out of its positive terminal
let iq_ua = -1e6 * i_mean
let rst_v = rst_end
print iq_ua rst_v
.endc"}
