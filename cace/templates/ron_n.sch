v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CACE template: the committed deck of bench ron_n around the switch CACE netlists, at one locked corner} -400 -120 0 0 0.3 0.3 {}
C {devices/code_shown.sym} -400 -60 0 0 {name=cace only_toplevel=false value="* ron of CACE\{DUT_name\} at CACE\{corner\}
.include CACE\{root\}/build/cace/corners/CACE\{corner\}.spice
.include CACE\{DUT_path\}
.include CACE\{root\}/benches/primitives/ron_CACE\{DUT_name\}.sp
.control
echo $&ron_ohm > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
