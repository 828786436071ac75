v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ramp: vdd from 0 to 4 V in tramp and back in the same time, 50 fF on rst_n} -400 -260 0 0 0.3 0.3 {}
C {por.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 -10 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 80 -10 0 1 {name=l2 lab=0}
C {devices/lab_pin.sym} 80 10 0 1 {name=l3 lab=rst_n}
T {SUPPLY, the storage node} -400 110 0 0 0.25 0.25 {}
C {devices/vsource.sym} -400 200 0 0 {name=VDD value="PWL(0 0 \{tramp\} 4 \{2*tramp\} 0)"}
C {devices/lab_pin.sym} -400 170 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} -400 230 0 0 {name=l11 lab=0}
T {LOAD, the digital core's reset input} -200 110 0 0 0.25 0.25 {}
C {devices/capa.sym} -200 200 0 0 {name=CL value=50f}
C {devices/lab_pin.sym} -200 170 0 0 {name=l12 lab=rst_n}
C {devices/lab_pin.sym} -200 230 0 0 {name=l13 lab=0}
C {devices/code_shown.sym} -400 350 0 0 {name=measure only_toplevel=false value="* the ramp's length comes from the row's tramp; 1.2 ms when run by hand
.param tramp=1.2m
.csparam tramp=\{tramp\}
.control
set num_threads=1
* every run starts from 0 V with uic: an operating point at 0 V can settle the kit's res_xhigh_po string
* on a state with kilovolts across its segments (seen in one mismatch sample)
save v(vdd) v(rst_n)
* 2000 steps a ramp, each way
let step = tramp / 2000
let stop = 2 * tramp
tran $&step $&stop 0 $&step uic
* rst_n 0.1 V over half of vdd, so that both at 0 V at the end of a run is no crossing
let half = v(rst_n) - 0.5 * v(vdd) - 0.1
let t_from = tramp / 4
let t_2v3 = tramp * 2.3 / 4
* a crossing that is never found keeps these values, which fail the rows
let v_release = 9
let v_assert = 9
meas tran v_release find v(vdd) when half=0 rise=1 td=$&t_from
meas tran v_assert find v(vdd) when half=0 fall=1 td=$&tramp
meas tran rst_max max v(rst_n) from=0 to=$&t_2v3
let release_v = v_release
let assert_v = v_assert
let hysteresis_mv = 1000 * (release_v - assert_v)
let rst_early_v = rst_max
print release_v assert_v hysteresis_mv rst_early_v
.endc"}
