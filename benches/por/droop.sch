v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {droop: vdd settles at vstart, then three 300 mV droops of 50 ns with 5 ns edges, 10 us apart} -400 -260 0 0 0.3 0.3 {}
C {por.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 -10 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 80 -10 0 1 {name=l2 lab=0}
C {devices/lab_pin.sym} 80 10 0 1 {name=l3 lab=rst_n}
T {SUPPLY, the storage node} -400 110 0 0 0.25 0.25 {}
C {devices/vsource.sym} -400 200 0 0 {name=VDD value="PWL(0 0 20u \{vstart\} 40u \{vstart\} 40.005u \{vstart-0.3\} 40.055u \{vstart-0.3\} 40.06u \{vstart\} 50u \{vstart\} 50.005u \{vstart-0.3\} 50.055u \{vstart-0.3\} 50.06u \{vstart\} 60u \{vstart\} 60.005u \{vstart-0.3\} 60.055u \{vstart-0.3\} 60.06u \{vstart\})"}
C {devices/lab_pin.sym} -400 170 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} -400 230 0 0 {name=l11 lab=0}
T {LOAD, the digital core's reset input} -200 110 0 0 0.25 0.25 {}
C {devices/capa.sym} -200 200 0 0 {name=CL value=50f}
C {devices/lab_pin.sym} -200 170 0 0 {name=l12 lab=rst_n}
C {devices/lab_pin.sym} -200 230 0 0 {name=l13 lab=0}
C {devices/code_shown.sym} -400 350 0 0 {name=measure only_toplevel=false value="* vdd from the row's vstart; 3.3 V when run by hand
.param vstart=3.3
.control
set num_threads=1
* every run starts from 0 V with uic: an operating point at 0 V can settle the kit's res_xhigh_po string
* on a state with kilovolts across its segments (seen in one mismatch sample)
save v(vdd) v(rst_n)
tran 1n 70u 0 5n uic
let ratio = v(rst_n) / max(v(vdd), 0.1)
* each droop counts once if rst_n falls below half of vdd in the 9 us after it
meas tran low_1 min ratio from=40u to=49u
meas tran low_2 min ratio from=50u to=59u
meas tran low_3 min ratio from=60u to=69u
meas tran rst_low min v(rst_n) from=39u to=70u
let false_trips = (low_1 lt 0.5) + (low_2 lt 0.5) + (low_3 lt 0.5)
let rst_min_v = rst_low
print false_trips rst_min_v
.endc"}
