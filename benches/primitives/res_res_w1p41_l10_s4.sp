res_res_w1p41_l10_s4: series resistance at 100 mV across the ends, ring and substrate at ground
X1 p n b res_w1p41_l10_s4
VP p 0 0.1
VN n 0 0
VB b 0 0

.control
set num_threads=1
op
let res_ohm = (v(p) - v(n)) / -i(vp)
print res_ohm
.endc
.end
