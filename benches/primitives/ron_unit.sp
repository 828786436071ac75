ron_unit: Ron times W of 10 um x 0.5 um 5 V devices at |Vgs| 3.1 V and |Vds| 50 mV
* corner.spice sits beside this deck in the run folder and holds the kit's .lib section and .temp
.include corner.spice

* NFET
XMN dn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1
VDN dn 0 0.05
VGN gn 0 3.1

* PFET
XMP dp gp sp sp sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1
VSP sp 0 3.3
VGP gp 0 0.2
VDP dp 0 3.25

.control
set num_threads=1
op
let ronw_n_kohm_um = (v(dn) / -i(vdn)) * 10 / 1000
let ronw_p_kohm_um = ((v(sp) - v(dp)) / i(vdp)) * 10 / 1000
print ronw_n_kohm_um ronw_p_kohm_um
.endc
.end
