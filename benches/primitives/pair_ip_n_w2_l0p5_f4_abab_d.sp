pair_ip_n_w2_l0p5_f4_abab_d: NMOS pair, drains at 1.65 V, gates equal and then 50 mV apart both ways
X1 da db ga gb s b ip_n_w2_l0p5_f4_abab_d
VS s 0 0
VB b 0 0
VDA da 0 1.65
VDB db 0 1.65
VGA ga 0 1.2
VGB gb 0 1.2

.control
set num_threads=1
op
let match_pct = 200 * (i(vda) - i(vdb)) / (i(vda) + i(vdb))
print match_pct

* gate A high, then gate B high: the currents must trade places
alter vga dc = 1.25
op
let a_high = i(vda) / i(vdb)
print a_high
set a_high = $&a_high
alter vga dc = 1.2
alter vgb dc = 1.25
op
let b_high = i(vdb) / i(vda)
let swap_error_pct = 100 * ($a_high / b_high - 1)
print b_high swap_error_pct
.endc
.end
