v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {droop_low: vdd rises until reset is released, settles above_mv over that release, then the same droops} -400 -260 0 0 0.3 0.3 {}
C {por.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 -10 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 80 -10 0 1 {name=l2 lab=0}
C {devices/lab_pin.sym} 80 10 0 1 {name=l3 lab=rst_n}
T {SUPPLY, the storage node} -400 110 0 0 0.25 0.25 {}
C {devices/vsource.sym} -400 200 0 0 {name=VDD value="PWL(0 0 20u 2.2 \{ts\} \{vset\} \{ts+20u\} \{vset\} \{ts+20.005u\} \{vset-0.3\} \{ts+20.055u\} \{vset-0.3\} \{ts+20.06u\} \{vset\} \{ts+30u\} \{vset\} \{ts+30.005u\} \{vset-0.3\} \{ts+30.055u\} \{vset-0.3\} \{ts+30.06u\} \{vset\} \{ts+40u\} \{vset\} \{ts+40.005u\} \{vset-0.3\} \{ts+40.055u\} \{vset-0.3\} \{ts+40.06u\} \{vset\})"}
C {devices/lab_pin.sym} -400 170 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} -400 230 0 0 {name=l11 lab=0}
T {LOAD, the digital core's reset input} -200 110 0 0 0.25 0.25 {}
C {devices/capa.sym} -200 200 0 0 {name=CL value=50f}
C {devices/lab_pin.sym} -200 170 0 0 {name=l12 lab=rst_n}
C {devices/lab_pin.sym} -200 230 0 0 {name=l13 lab=0}
C {devices/code_shown.sym} -400 350 0 0 {name=measure only_toplevel=false value="* the settled level is above_mv over the release this run measures first; 20 mV when run by hand
.param above_mv=20
.param vset=3.2
.param ts=\{20u + (vset - 2.2) / 3333.33\}
.csparam above_mv=\{above_mv\}
.control
set num_threads=1
* every run starts from 0 V with uic: an operating point at 0 V can settle the kit's res_xhigh_po string
* on a state with kilovolts across its segments (seen in one mismatch sample)
save v(vdd) v(rst_n)
* first pass: up to 2.2 V in 20 us, then 3.33 mV/us as on the 1.2 ms ramp, to find the release
alterparam vset=3.2
reset
tran 10n 320u 0 100n uic
* rst_n 0.1 V over half of vdd, so that both at 0 V at the end of a run is no crossing
let half = v(rst_n) - 0.5 * v(vdd) - 0.1
* no release keeps this value, which puts the second pass above every row
let v_release = 9
meas tran v_release find v(vdd) when half=0 rise=1 td=20u
let target = v_release + above_mv / 1000
let t_1 = 20u + (target - 2.2) / 3333.33 + 20u
let stop = t_1 + 30u
* the first pass's vectors are gone after the second, so its numbers are kept as variables
set release = "$&v_release"
set target = "$&target"
set t_1 = "$&t_1"
set stop = "$&stop"
* second pass: the same rise, stopped at the target, 20 us to settle, then three droops
alterparam vset=$target
reset
tran 1n $stop 0 5n uic
let ratio = v(rst_n) / max(v(vdd), 0.1)
let t_1 = $t_1
let t_2 = t_1 + 10u
let t_3 = t_2 + 10u
let to_1 = t_1 + 9u
let to_2 = t_2 + 9u
let to_3 = t_3 + 9u
let t_end = $stop
meas tran low_1 min ratio from=$&t_1 to=$&to_1
meas tran low_2 min ratio from=$&t_2 to=$&to_2
meas tran low_3 min ratio from=$&t_3 to=$&to_3
meas tran rst_low min v(rst_n) from=$&t_1 to=$&t_end
let false_trips = (low_1 lt 0.5) + (low_2 lt 0.5) + (low_3 lt 0.5)
let release_v = $release
if release_v gt 8
  let false_trips = 3
end
let vset_v = $target
let rst_min_v = rst_low
print release_v vset_v false_trips rst_min_v
.endc"}
