v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outage: vdd up in 1.2 ms, then down to 0 V in tfall, toff there and back to 3.3 V in treturn, 50 fF on rst_n} -400 -260 0 0 0.3 0.3 {}
C {por.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 -10 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 80 -10 0 1 {name=l2 lab=0}
C {devices/lab_pin.sym} 80 10 0 1 {name=l3 lab=rst_n}
T {SUPPLY through 10 Ohm: 0 to 3.3 V in 1.2 ms, 100 us there, then the outage} -400 110 0 0 0.25 0.25 {}
C {devices/vsource.sym} -400 200 0 0 {name=VS value="PWL(0 0 1.2m 3.3 1.3m 3.3 \{1.3m+tfall\} 0 \{1.3m+tfall+toff\} 0 \{1.3m+tfall+toff+treturn\} 3.3)"}
C {devices/lab_pin.sym} -400 170 0 0 {name=l10 lab=src}
C {devices/lab_pin.sym} -400 230 0 0 {name=l11 lab=0}
C {devices/res.sym} -300 140 1 0 {name=RS value=10}
C {devices/lab_pin.sym} -330 140 0 0 {name=l14 lab=src}
C {devices/lab_pin.sym} -270 140 0 1 {name=l15 lab=vdd}
T {LOAD, the digital core's reset input} -200 110 0 0 0.25 0.25 {}
C {devices/capa.sym} -200 200 0 0 {name=CL value=50f}
C {devices/lab_pin.sym} -200 170 0 0 {name=l12 lab=rst_n}
C {devices/lab_pin.sym} -200 230 0 0 {name=l13 lab=0}
C {devices/code_shown.sym} -400 350 0 0 {name=measure only_toplevel=false value="* the outage's fall, its time at 0 V and the return come from the row; these when run by hand
.param tfall=10u toff=20u treturn=200u
.csparam tfall=\{tfall\}
.csparam toff=\{toff\}
.csparam treturn=\{treturn\}
.control
set num_threads=1
* from 0 V with uic, as the ramp bench
save v(vdd) v(rst_n)
let t_back = 1.3m + tfall + toff
let stop = t_back + treturn + 30u
* 100 ns at most a step, so that the 2 us outage and its edges have 20 steps or more
tran 100n $&stop 0 100n uic
* rst_n 0.1 V over half of vdd, as the ramp bench reads the release
let half = v(rst_n) - 0.5 * v(vdd) - 0.1
* a crossing that is never found keeps these values, which fail the row or read as none
let v_release = 9
let t_2v3 = stop
let v_first = 9
let v_last = 9
meas tran v_release find v(vdd) when half=0 rise=1 td=0.3m
meas tran t_2v3 when v(vdd)=2.3 rise=1 td=$&t_back
meas tran rst_max max v(rst_n) from=$&t_back to=$&t_2v3
meas tran rst_back find v(rst_n) at=$&t_back
meas tran v_first find v(vdd) when half=0 rise=1 td=$&t_back
meas tran v_last find v(vdd) when half=0 rise=last td=$&t_back
let release_v = v_release
* a reset that never released before the outage has not been tried by it, which fails the row
let rst_early_v = rst_max
if v_release > 8
  let rst_early_v = 9
end
let rst_back_v = rst_back
let first_release2_v = v_first
let release2_v = v_last
print release_v rst_back_v rst_early_v first_release2_v release2_v
.endc"}
