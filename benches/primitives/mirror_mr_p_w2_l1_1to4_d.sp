mirror_mr_p_w2_l1_1to4_d: PMOS mirror 1:4, output held at the input's voltage
X1 in out s b mr_p_w2_l1_1to4_d
VS s 0 {vdd}
VB b 0 {vdd}
IIN in 0 10u
EOUT out_drive 0 in 0 1
VOUT out out_drive 0

.control
set num_threads=1
op
let i_in = 10u
let i_out = i(vout)
let ratio = i_out / i_in
let ratio_error_pct = 100 * (ratio / 4 - 1)
print ratio ratio_error_pct
.endc
.end
