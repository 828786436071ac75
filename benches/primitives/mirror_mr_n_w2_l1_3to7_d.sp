mirror_mr_n_w2_l1_3to7_d: NMOS mirror 3:7, output held at the input's voltage
X1 in out s b mr_n_w2_l1_3to7_d
VS s 0 0
VB b 0 0
IIN vdd_in in 30u
VDDIN vdd_in 0 {vdd}
EOUT out_drive 0 in 0 1
VOUT out_drive out 0

.control
set num_threads=1
op
let i_in = 30u
let i_out = i(vout)
let ratio = i_out / i_in
let ratio_error_pct = 100 * (ratio / (7 / 3) - 1)
print ratio ratio_error_pct
.endc
.end
