cap_mim_w20_l20_r4c4_d: MIM array capacitance at 1 MHz, top plate driven and bottom plate grounded
X1 top bottom mim_w20_l20_r4c4_d
VT top 0 dc 0 ac 1
VB bottom 0 0

.control
set num_threads=1
ac lin 1 1meg 1meg
let cap_ff = -imag(i(vt)) / (2 * pi * 1e6) * 1e15
print cap_ff
.endc
.end
